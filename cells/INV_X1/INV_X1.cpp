#include <algorithm>
#include <cstdio>

#include "cells.hpp"
#include "slice.hpp"

namespace baud {

namespace {

std::string finger_note(const std::string& name, const std::string& device, const FingerChoice& choice, Coord w, int request, int base) {
    char buffer[240];
    std::snprintf(buffer, sizeof buffer, "%s %s w=%.3f um: nf %d, finger %.3f um (requested %d x base %d%s)",
                  name.c_str(), device.c_str(), w / 1000.0, choice.count, w / 1000.0 / choice.count, request, base,
                  choice.fell_back ? ", fell back to the largest count legal for both devices" : "");
    return buffer;
}

}

Cell build_inverter(const std::string& name, const Tech& t, int nf, Coord wn, Coord wp, int base_n, int base_p) {
    const Slice s = Slice::make(t);
    const Coord l = t.rule("Gat_a");

    // both devices share every gate column
    const FingerChoice fingers = choose_group_fingers(t, {{"MN", wn, base_n, s.nmos_row()}, {"MP", wp, base_p, s.pmos_row()}}, nf);

    MosStack nmos{"sg13_lv_nmos", wn, l, fingers.count, StackMode::parallel, {"A"}, {"VSS", "Y"}, s.nmos_row()};
    MosStack pmos{"sg13_lv_pmos", wp, l, fingers.count, StackMode::parallel, {"A"}, {"VDD", "Y"}, s.pmos_row()};
    Chain n = nmos.chain(t);
    Chain p = pmos.chain(t);
    std::vector<Coord> gaps = shared_gaps(t, {&n, &p});

    // input contact under track 0, outputs start one Metal1 space to its right
    const Coord m1_space = t.rule("M1_b");
    const Coord m1 = t.rule("M1_a");
    const Coord via_half = t.rule("V1_a") / 2 + t.rule("V1_c");
    const Coord input_x = s.track(0);
    const Coord input_right = input_x + pad_half(t, s);
    ChainPlace trial = place_chain(t, n, 0, gaps, 0, 0);
    Coord first_output = trial.node_x[1];
    Coord activ_left = std::max(s.margin_activ, input_right + m1_space + m1 / 2 - first_output);
    activ_left = t.snap_up(activ_left);

    ChainPlace nplace = place_chain(t, n, activ_left, gaps, s.nmos_top - n.finger, s.nmos_top);
    ChainPlace pplace = place_chain(t, p, activ_left, gaps, s.pmos_bottom, s.pmos_bottom + p.finger);

    int output_track = 1;
    while (s.track(output_track) - via_half < input_right + m1_space) ++output_track;
    Coord last_output = nplace.node_x[1];
    for (std::size_t i = 0; i < n.nodes.size(); ++i)
        if (n.nodes[i].net == "Y") last_output = nplace.node_x[i];
    Coord output_left = std::min(nplace.node_x[1] - m1 / 2, s.track(output_track) - via_half);
    Coord output_right = std::max(last_output + m1 / 2, s.track(output_track) + via_half);
    Coord right = std::max({nplace.activ_right + s.margin_activ, output_right + s.margin_metal1});
    int sites = static_cast<int>((right + s.site - 1) / s.site);

    Cell c = start_cell(name, sites, t, s);
    draw_chain(c, t, n, nplace, true);
    draw_chain(c, t, p, pplace, false);

    // gates, joined by a poly bar in the band
    const Coord cap = t.rule("Gat_c");
    for (std::size_t i = 0; i < n.gates.size(); ++i)
        c.add("GatPoly", {nplace.gate_left[i], nplace.y0 - cap, nplace.gate_left[i] + l, pplace.y1 + cap}, "A");
    const Coord poly_pad = t.rule("Cnt_a") + 2 * t.rule("Cnt_d");
    c.add("GatPoly", {input_x - poly_pad / 2, s.band_centre - poly_pad / 2, nplace.gate_left.back() + l, s.band_centre + poly_pad / 2}, "A");
    gate_contact(c, t, s, input_x, "A");

    // supplies down and up, outputs into the band
    for (std::size_t i = 0; i < n.nodes.size(); ++i) {
        Coord x = nplace.node_x[i];
        if (n.nodes[i].net == "VSS") {
            c.add("Metal1", {x - m1 / 2, 0, x + m1 / 2, nplace.node_metal[i].y1}, "VSS");
            c.add("Metal1", {x - m1 / 2, pplace.node_metal[i].y0, x + m1 / 2, s.height}, "VDD");
        } else {
            c.add("Metal1", {x - m1 / 2, nplace.node_metal[i].y0, x + m1 / 2, pplace.node_metal[i].y1}, "Y");
        }
    }
    band_metal(c, t, s, output_left, output_right, "Y");

    signal_pin(c, t, s, "A", Direction::input, 0);
    signal_pin(c, t, s, "Y", Direction::output, output_track);

    c.drawn_nf = (fingers.count + base_n - 1) / base_n;
    c.notes.push_back(finger_note(name, "MN sg13_lv_nmos", fingers, wn, nf, base_n));
    c.notes.push_back(finger_note(name, "MP sg13_lv_pmos", fingers, wp, nf, base_p));
    return c;
}

namespace {

const Register inv_x1("INV_X1", [](const Tech& t, int nf) { return build_inverter("INV_X1", t, nf, 740, 1120, 1, 1); });

}

}

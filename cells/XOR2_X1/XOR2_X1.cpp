#include <algorithm>
#include <cstdio>

#include "cells.hpp"
#include "slice.hpp"

namespace baud {

namespace {

// Y = A ^ B as AOI21(A, B, NOR(A, B)). The NOR stands left of a diffusion
// break and the AOI right of it. A joins its gates by a poly line above the
// PMOS row, B by one below the NMOS row, and the band carries two Metal1
// tracks where the AOI needs both Y and the PMOS node p2.
Cell build_xor2(const Tech& t, int nf) {
    if (nf != 1)
        throw ParameterError("nf = " + std::to_string(nf) + ": XOR2_X1 is drawn at nf = 1 only, because its ten devices at more fingers need more band tracks than the template's GatPoly and Metal1 give");

    const Slice s = Slice::make(t);
    const Coord l = t.rule("Gat_a");
    const Coord cap = t.rule("Gat_c");
    const Coord poly_space = t.rule("Gat_b");
    const Coord poly_activ = t.rule("Gat_d");
    const Coord m1 = t.rule("M1_a");
    const Coord m1_space = t.rule("M1_b");
    const Coord end = t.rule("M1_c1");
    const Coord cut = t.rule("Cnt_a");
    const Coord poly_pad = cut + 2 * t.rule("Cnt_d");
    const Coord via_half = t.rule("V1_a") / 2 + t.rule("V1_c");

    const Coord nor_n = 550, aoi_n = 720, all_p = 1000;

    // band tracks, upper under the PMOS contacts and lower one space below it
    const Rect upper_track{0, s.band_high - m1, 0, s.band_high};
    const Rect lower_track{0, upper_track.y0 - m1_space - m1, 0, upper_track.y0 - m1_space};
    const Coord lower_clear = lower_track.y0 - m1_space - end;

    Chain nor_nmos{"sg13_lv_nmos", nor_n, {{"VSS"}, {"n1"}, {"VSS"}}, {{"B", l}, {"A", l}}};
    Chain nor_pmos{"sg13_lv_pmos", all_p, {{"n1"}, {"p1", false}, {"VDD"}}, {{"B", l}, {"A", l}}};
    Chain aoi_nmos{"sg13_lv_nmos", aoi_n, {{"VSS", true, 0, lower_clear}, {"Y"}, {"x", false}, {"VSS"}}, {{"n1", l}, {"A", l}, {"B", l}}};
    Chain aoi_pmos{"sg13_lv_pmos", all_p, {{"Y"}, {"p2"}, {"VDD"}, {"p2"}}, {{"n1", l}, {"A", l}, {"B", l}}};
    for (const Chain* c : {&nor_nmos, &aoi_nmos})
        if (c->finger > s.nmos_row()) throw ParameterError("XOR2_X1 NMOS finger taller than the NMOS row");
    for (const Chain* c : {&nor_pmos, &aoi_pmos})
        if (c->finger > s.pmos_row()) throw ParameterError("XOR2_X1 PMOS finger taller than the PMOS row");

    std::vector<Coord> nor_gaps = shared_gaps(t, {&nor_nmos, &nor_pmos});
    std::vector<Coord> aoi_gaps = shared_gaps(t, {&aoi_nmos, &aoi_pmos});
    const Coord nor_length = chain_length(t, nor_nmos, nor_gaps);

    const Coord input_pad_right = s.track(0) + via_half;

    // distance from the last NOR node to the n1 contact
    const Coord node_to_gate_edge = nor_gaps.back() - 150;
    const Coord n1_x_offset = poly_space + poly_pad / 2 - node_to_gate_edge;
    const Coord n1_metal_right = n1_x_offset + cut / 2 + end;
    Coord gap = t.rule("Act_b");
    while (150 + gap + 150 - 80 - n1_metal_right < m1_space) gap += t.grid();

    Coord left = t.snap_up(std::max(s.margin_activ, input_pad_right + m1_space + m1 / 2 - 150));
    auto first_aoi_node = [&](Coord x) { return x + nor_length + gap + 150; };
    while ((first_aoi_node(left) - s.site / 2) % s.site != 0) left += t.grid();
    const Coord aoi_left = left + nor_length + gap;

    ChainPlace nor_np = place_chain(t, nor_nmos, left, nor_gaps, s.nmos_top - nor_n, s.nmos_top);
    ChainPlace nor_pp = place_chain(t, nor_pmos, left, nor_gaps, s.pmos_bottom, s.pmos_bottom + all_p);
    ChainPlace aoi_np = place_chain(t, aoi_nmos, aoi_left, aoi_gaps, s.nmos_top - aoi_n, s.nmos_top);
    ChainPlace aoi_pp = place_chain(t, aoi_pmos, aoi_left, aoi_gaps, s.pmos_bottom, s.pmos_bottom + all_p);

    const Coord last_p2 = aoi_pp.node_x[3];
    int b_track = 0;
    while (s.track(b_track) - via_half < last_p2 + m1 / 2 + m1_space ||
           s.track(b_track) - l / 2 < aoi_pp.activ_right + poly_activ)
        ++b_track;
    const Coord b_x = s.track(b_track);
    const Coord right = std::max({aoi_pp.activ_right + s.margin_activ, b_x + poly_pad / 2 + s.margin_poly, b_x + via_half + s.margin_metal1});
    const int sites = static_cast<int>((right + s.site - 1) / s.site);

    Cell c = start_cell("XOR2_X1", sites, t, s);
    draw_chain(c, t, nor_nmos, nor_np, true);
    draw_chain(c, t, nor_pmos, nor_pp, false);
    draw_chain(c, t, aoi_nmos, aoi_np, true);
    draw_chain(c, t, aoi_pmos, aoi_pp, false);

    // poly lines above the PMOS row and below the NMOS row
    const Coord top_line_high = s.height - s.tap_half - poly_activ;
    const Rect top_line{0, top_line_high - l, 0, top_line_high};
    const Coord bottom_line_low = s.tap_half + poly_activ;
    const Rect bottom_line{0, bottom_line_low, 0, bottom_line_low + l};

    auto column = [&](Coord x, Coord y0, Coord y1, const std::string& net) { c.add("GatPoly", {x, y0, x + l, y1}, net); };
    const Coord p_top = s.pmos_bottom + all_p + cap;

    // NOR gates B then A
    column(nor_np.gate_left[0], bottom_line.y0, p_top, "B");
    column(nor_np.gate_left[1], nor_np.y0 - cap, top_line.y1, "A");
    // AOI gates n1, A, B
    column(aoi_np.gate_left[0], aoi_np.y0 - cap, p_top, "n1");
    column(aoi_np.gate_left[1], aoi_np.y0 - cap, top_line.y1, "A");
    column(aoi_np.gate_left[2], bottom_line.y0, p_top, "B");

    // input A at track 0, joined over the top line
    const Coord a_x = s.track(0);
    c.add("GatPoly", {a_x - l / 2, s.band_centre, a_x - l / 2 + l, top_line.y1}, "A");
    c.add("GatPoly", {a_x - l / 2, top_line.y0, aoi_np.gate_left[1] + l, top_line.y1}, "A");
    gate_contact(c, t, s, a_x, "A", via_half);

    // input B right of the AOI, joined under the bottom line
    c.add("GatPoly", {b_x - l / 2, bottom_line.y0, b_x - l / 2 + l, s.band_centre}, "B");
    c.add("GatPoly", {nor_np.gate_left[0], bottom_line.y0, b_x - l / 2 + l, bottom_line.y1}, "B");
    gate_contact(c, t, s, b_x, "B", via_half);

    // n1 contact in the break on the upper track, poly bar to the AOI gate
    const Coord n1_x = nor_np.node_x[2] + n1_x_offset;
    const Coord upper_centre = (upper_track.y0 + upper_track.y1) / 2;
    c.add("GatPoly", centred(n1_x, upper_centre, poly_pad, poly_pad), "n1");
    c.add("GatPoly", {n1_x, upper_centre - poly_pad / 2, aoi_np.gate_left[0] + l, upper_centre - poly_pad / 2 + poly_pad}, "n1");
    c.add("Cont", centred(n1_x, upper_centre, cut, cut), "n1");

    auto down = [&](const ChainPlace& p, std::size_t i, const std::string& net) {
        Coord x = p.node_x[i];
        c.add("Metal1", {x - m1 / 2, 0, x + m1 / 2, p.node_metal[i].y1}, net);
    };
    auto up = [&](const ChainPlace& p, std::size_t i, const std::string& net) {
        Coord x = p.node_x[i];
        c.add("Metal1", {x - m1 / 2, p.node_metal[i].y0, x + m1 / 2, s.height}, net);
    };
    auto vertical = [&](Coord x, Coord y0, Coord y1, const std::string& net) { c.add("Metal1", {x - m1 / 2, y0, x + m1 / 2, y1}, net); };

    // supplies
    down(nor_np, 0, "VSS");
    down(nor_np, 2, "VSS");
    down(aoi_np, 0, "VSS");
    down(aoi_np, 3, "VSS");
    up(nor_pp, 2, "VDD");
    up(aoi_pp, 2, "VDD");

    // n1 on the upper track
    vertical(nor_np.node_x[1], nor_np.node_metal[1].y0, upper_track.y1, "n1");
    vertical(nor_pp.node_x[0], upper_track.y0, nor_pp.node_metal[0].y1, "n1");
    c.add("Metal1", {nor_pp.node_x[0] - m1 / 2, upper_track.y0, n1_x + cut / 2 + end, upper_track.y1}, "n1");

    // p2 on the upper track
    vertical(aoi_pp.node_x[1], upper_track.y0, aoi_pp.node_metal[1].y1, "p2");
    vertical(aoi_pp.node_x[3], upper_track.y0, aoi_pp.node_metal[3].y1, "p2");
    c.add("Metal1", {aoi_pp.node_x[1] - m1 / 2, upper_track.y0, aoi_pp.node_x[3] + m1 / 2, upper_track.y1}, "p2");

    // Y on the lower track, its pin on the PMOS column
    vertical(aoi_pp.node_x[0], lower_track.y0, aoi_pp.node_metal[0].y1, "Y");
    vertical(aoi_np.node_x[1], aoi_np.node_metal[1].y0, lower_track.y1, "Y");
    c.add("Metal1", {aoi_pp.node_x[0] - m1 / 2, lower_track.y0, aoi_np.node_x[1] + m1 / 2, lower_track.y1}, "Y");

    const Coord y_x = aoi_pp.node_x[0];
    const Coord y_via = s.pmos_bottom + all_p / 2;
    const int y_track = static_cast<int>((y_x - s.site / 2) / s.site);
    const Coord via = t.rule("V1_a");
    const Coord via_end = t.rule("V1_c1");
    c.add("Via1", centred(y_x, y_via, via, via), "Y");
    c.add("Metal1", centred(y_x, y_via, 2 * via_half, via + 2 * via_end), "Y");
    const Coord width2 = t.rule("Mn_a");
    const Coord length2 = t.snap_up((static_cast<Coord>(t.value("Mn_d") * 1e6 + 0.5) + width2 - 1) / width2);
    Rect y_metal2 = centred(y_x, y_via, width2, length2);
    c.add("Metal2", y_metal2, "Y");
    c.add("Metal2", "pin", y_metal2, "Y");
    c.labels.push_back({"Metal2", "text", y_x, y_via, "Y"});

    signal_pin(c, t, s, "A", Direction::input, 0);
    signal_pin(c, t, s, "B", Direction::input, b_track);
    c.pins.push_back({"Y", Direction::output, false});
    if (s.track(y_track) != y_x) throw ParameterError("XOR2_X1 output column is off its Metal2 track");

    char buffer[120];
    std::snprintf(buffer, sizeof buffer, "XOR2_X1 all ten devices: nf 1 (requested %d x base 1)", nf);
    c.notes.push_back(buffer);
    return c;
}

const Register xor2_x1("XOR2_X1", build_xor2);

}

}

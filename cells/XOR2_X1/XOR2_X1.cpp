#include <algorithm>
#include <cstdio>

#include "cells.hpp"
#include "slice.hpp"

namespace baud {

namespace {

// Y = A ^ B as AOI21(A, B, NOR(A, B)). The NOR stands left of a diffusion
// break and the AOI right of it. A joins its two gates by a poly line above
// the PMOS row and B by one below the NMOS row. The band carries two Metal1
// tracks: the upper one holds n1 and the PMOS node p2, the lower one Y and
// the B contact. The AOI's NMOS stands low enough for a contact on the lower
// track, and its supply contacts stop below that track.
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
    const Coord via = t.rule("V1_a");
    const Coord via_side = t.rule("V1_c");
    const Coord via_end = t.rule("V1_c1");
    const Coord half_contact = cut / 2 + end;
    const Coord half_via = via / 2 + via_end;

    const Coord nor_n = 550, aoi_n = 550, all_p = 1000;

    // band tracks: the upper one under the PMOS contacts, the lower one tall enough for a Via1
    const Rect upper{0, s.band_high - m1, 0, s.band_high};
    const Rect lower{0, upper.y0 - m1_space - (via + 2 * via_side), 0, upper.y0 - m1_space};
    const Coord below_lower = lower.y0 - m1_space - end;

    // poly lines above the PMOS row and below the NMOS row
    const Coord top_line_high = s.height - s.tap_half - poly_activ;
    const Rect top_line{0, top_line_high - l, 0, top_line_high};
    const Coord bottom_line_low = s.tap_half + poly_activ;
    const Rect bottom_line{0, bottom_line_low, 0, bottom_line_low + l};

    // the AOI's NMOS top keeps Cnt.e from a contact on the top of the lower track
    const Coord aoi_top = lower.y1 - cut - t.rule("Cnt_e");
    const Coord nor_top = s.nmos_top;
    const Coord p_top = s.pmos_bottom + all_p;
    if (aoi_top - aoi_n - cap < bottom_line.y1 + poly_space || nor_top - nor_n - cap < bottom_line.y1 + poly_space)
        throw ParameterError("XOR2_X1 NMOS gates reach the B poly line");
    if (p_top + cap > top_line.y0 - poly_space) throw ParameterError("XOR2_X1 PMOS gates reach the A poly line");

    Chain nor_nmos{"sg13_lv_nmos", nor_n, {{"VSS"}, {"n1"}, {"VSS"}}, {{"A", l}, {"B", l}}};
    Chain nor_pmos{"sg13_lv_pmos", all_p, {{"VDD"}, {"p1", false}, {"n1"}}, {{"A", l}, {"B", l}}};
    Chain aoi_nmos{"sg13_lv_nmos", aoi_n, {{"VSS", true, 0, below_lower}, {"Y"}, {"x", false}, {"VSS", true, 0, below_lower}},
                   {{"n1", l}, {"A", l}, {"B", l}}};
    Chain aoi_pmos{"sg13_lv_pmos", all_p, {{"Y"}, {"p2"}, {"VDD"}, {"p2"}}, {{"n1", l}, {"A", l}, {"B", l}}};
    if (aoi_top - aoi_n < s.nmos_bottom || nor_n > s.nmos_row() || all_p > s.pmos_row())
        throw ParameterError("XOR2_X1 fingers do not fit their rows");

    std::vector<Coord> nor_gaps = shared_gaps(t, {&nor_nmos, &nor_pmos});
    std::vector<Coord> aoi_gaps = shared_gaps(t, {&aoi_nmos, &aoi_pmos});
    const Coord nor_length = chain_length(t, nor_nmos, nor_gaps);

    // the n1 contact sits in the break, one poly space right of the last NOR gate
    const Coord half_pad = t.rule("Cnt_c") + cut / 2;
    const Coord node_to_gate = nor_gaps.back() - half_pad;
    const Coord n1_offset = poly_space + poly_pad / 2 - (node_to_gate - l);
    const Coord n1_right = n1_offset + half_contact;
    Coord gap = t.rule("Act_b");
    while (half_pad + gap + half_pad - m1 / 2 - n1_right < m1_space) gap += t.grid();

    const Coord left = s.margin_activ;
    const Coord aoi_left = left + nor_length + gap;
    ChainPlace nor_np = place_chain(t, nor_nmos, left, nor_gaps, nor_top - nor_n, nor_top);
    ChainPlace nor_pp = place_chain(t, nor_pmos, left, nor_gaps, s.pmos_bottom, p_top);
    ChainPlace aoi_np = place_chain(t, aoi_nmos, aoi_left, aoi_gaps, aoi_top - aoi_n, aoi_top);
    ChainPlace aoi_pp = place_chain(t, aoi_pmos, aoi_left, aoi_gaps, s.pmos_bottom, p_top);

    // input A left of the NOR, its pad clear of the n1 track
    const Coord a_x = s.track(0);
    if (a_x + pad_half(t, s) + m1_space > nor_np.node_x[1] - m1 / 2) throw ParameterError("XOR2_X1 input A pad meets the n1 track");

    // output Y and input B vias on the lower track
    const Coord y_low = aoi_pp.node_x[0] - m1 / 2 + half_via;
    const Coord y_high = aoi_np.node_x[1] + m1 / 2 - half_via;
    int y_track = 0;
    while (s.track(y_track) < y_low) ++y_track;
    if (s.track(y_track) > y_high) throw ParameterError("XOR2_X1 output Y has no Metal2 track over its lower-track wire");
    const Coord b_gate = aoi_np.gate_left[2] + l / 2;
    int b_track = y_track + 1;
    while (s.track(b_track) - half_via < aoi_np.node_x[1] + m1 / 2 + m1_space) ++b_track;
    const Coord b_x = s.track(b_track);
    const Coord b_left = std::min(b_gate - half_contact, b_x - half_via);
    Coord b_right = std::max(b_gate + half_contact, b_x + half_via);
    const Coord metal_area = static_cast<Coord>(t.value("M1_d") * 1e6 + 0.5);
    b_right = std::max(b_right, b_left + t.snap_up((metal_area + lower.height() - 1) / lower.height()));
    if (b_left < aoi_np.node_x[1] + m1 / 2 + m1_space) throw ParameterError("XOR2_X1 input B pad meets the Y track");

    const Coord right = std::max({aoi_pp.activ_right + s.margin_activ, b_right + s.margin_metal1});
    const int sites = static_cast<int>((right + s.site - 1) / s.site);

    Cell c = start_cell("XOR2_X1", sites, t, s);
    draw_chain(c, t, nor_nmos, nor_np, true);
    draw_chain(c, t, nor_pmos, nor_pp, false);
    draw_chain(c, t, aoi_nmos, aoi_np, true);
    draw_chain(c, t, aoi_pmos, aoi_pp, false);

    auto column = [&](Coord x, Coord y0, Coord y1, const std::string& net) { c.add("GatPoly", {x, y0, x + l, y1}, net); };
    const Coord nor_bottom = nor_np.y0 - cap;
    const Coord aoi_bottom = aoi_np.y0 - cap;

    // NOR gates A then B, AOI gates n1, A, B
    column(nor_np.gate_left[0], nor_bottom, top_line.y1, "A");
    column(nor_np.gate_left[1], bottom_line.y0, p_top + cap, "B");
    column(aoi_np.gate_left[0], aoi_bottom, p_top + cap, "n1");
    column(aoi_np.gate_left[1], aoi_bottom, top_line.y1, "A");
    column(aoi_np.gate_left[2], bottom_line.y0, p_top + cap, "B");
    c.add("GatPoly", {nor_np.gate_left[0], top_line.y0, aoi_np.gate_left[1] + l, top_line.y1}, "A");
    c.add("GatPoly", {nor_np.gate_left[1], bottom_line.y0, aoi_np.gate_left[2] + l, bottom_line.y1}, "B");

    // input A: contact at track 0, poly bar in the band to the NOR's A gate
    gate_contact(c, t, s, a_x, "A");
    c.add("GatPoly", {a_x - poly_pad / 2, s.band_centre - poly_pad / 2, nor_np.gate_left[0] + l, s.band_centre - poly_pad / 2 + poly_pad}, "A");
    signal_pin(c, t, s, "A", Direction::input, 0);

    // n1 contact in the break on the upper track, poly bar to the AOI gate
    const Coord n1_x = nor_np.node_x[2] + n1_offset;
    const Coord upper_centre = (upper.y0 + upper.y1) / 2;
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
    up(nor_pp, 0, "VDD");
    up(aoi_pp, 2, "VDD");

    // n1 on the upper track
    vertical(nor_np.node_x[1], nor_np.node_metal[1].y0, upper.y1, "n1");
    vertical(nor_pp.node_x[2], upper.y0, nor_pp.node_metal[2].y1, "n1");
    c.add("Metal1", {nor_np.node_x[1] - m1 / 2, upper.y0, n1_x + half_contact, upper.y1}, "n1");

    // p2 on the upper track
    vertical(aoi_pp.node_x[1], upper.y0, aoi_pp.node_metal[1].y1, "p2");
    vertical(aoi_pp.node_x[3], upper.y0, aoi_pp.node_metal[3].y1, "p2");
    c.add("Metal1", {aoi_pp.node_x[1] - m1 / 2, upper.y0, aoi_pp.node_x[3] + m1 / 2, upper.y1}, "p2");

    // Y on the lower track
    vertical(aoi_pp.node_x[0], lower.y0, aoi_pp.node_metal[0].y1, "Y");
    vertical(aoi_np.node_x[1], aoi_np.node_metal[1].y0, lower.y1, "Y");
    c.add("Metal1", {aoi_pp.node_x[0] - m1 / 2, lower.y0, aoi_np.node_x[1] + m1 / 2, lower.y1}, "Y");

    // B contact on the top of the lower track
    c.add("GatPoly", {b_gate - poly_pad / 2, lower.y1 - cut - t.rule("Cnt_d"), b_gate - poly_pad / 2 + poly_pad, lower.y1 - cut - t.rule("Cnt_d") + poly_pad}, "B");
    c.add("Cont", {b_gate - cut / 2, lower.y1 - cut, b_gate - cut / 2 + cut, lower.y1}, "B");
    c.add("Metal1", {b_left, lower.y0, b_right, lower.y1}, "B");

    // pins on the lower track
    const Coord metal2 = t.rule("Mn_a");
    const Coord pin_length = t.snap_up((static_cast<Coord>(t.value("Mn_d") * 1e6 + 0.5) + metal2 - 1) / metal2);
    const Coord lower_centre = (lower.y0 + lower.y1) / 2;
    for (const auto& [net, x] : {std::pair<std::string, Coord>{"B", b_x}, {"Y", s.track(y_track)}}) {
        c.add("Via1", centred(x, lower_centre, via, via), net);
        Rect pin = centred(x, lower_centre, metal2, pin_length);
        c.add("Metal2", pin, net);
        c.add("Metal2", "pin", pin, net);
        c.labels.push_back({"Metal2", "text", x, lower_centre, net});
    }
    c.pins.push_back({"B", Direction::input, false});
    c.pins.push_back({"Y", Direction::output, false});

    char buffer[120];
    std::snprintf(buffer, sizeof buffer, "XOR2_X1 all ten devices: nf 1 (requested %d x base 1)", nf);
    c.notes.push_back(buffer);
    return c;
}

const Register xor2_x1("XOR2_X1", build_xor2);

}

}

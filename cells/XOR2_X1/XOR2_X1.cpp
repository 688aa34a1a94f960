#include <algorithm>
#include <cstdio>
#include <tuple>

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
const Coord nor_n = 550, aoi_n = 550, all_p = 1000;

// rule values both forms of the cell draw with
struct Rules {
    explicit Rules(const Tech& t)
        : l(t.rule("Gat_a")), cap(t.rule("Gat_c")), poly_space(t.rule("Gat_b")), poly_activ(t.rule("Gat_d")),
          m1(t.rule("M1_a")), m1_space(t.rule("M1_b")), end(t.rule("M1_c1")), cut(t.rule("Cnt_a")),
          poly_pad(cut + 2 * t.rule("Cnt_d")), via(t.rule("V1_a")), via_side(t.rule("V1_c")), via_end(t.rule("V1_c1")),
          half_contact(cut / 2 + end), half_via(via / 2 + via_end) {}
    Coord l, cap, poly_space, poly_activ, m1, m1_space, end, cut, poly_pad, via, via_side, via_end, half_contact, half_via;
};


Cell build_fingered(const Tech& t, int nf, int fingers);

// The ten devices share gate columns, so they take one finger count.
int shared_fingers(const Tech& t, const Slice& s, int nf) {
    return choose_group_fingers(t, {{"NOR NMOS", nor_n, 1, s.nmos_row()}, {"AOI NMOS", aoi_n, 1, s.nmos_row()}, {"PMOS", all_p, 1, s.pmos_row()}}, nf).count;
}

Cell build_xor2(const Tech& t, int nf) {
    if (nf < 1) throw ParameterError("nf = " + std::to_string(nf) + " must be at least 1");
    const Slice s = Slice::make(t);
    const int fingers = shared_fingers(t, s, nf);
    if (fingers == 2) return build_fingered(t, nf, fingers);
    if (fingers != 1) throw ParameterError("nf = " + std::to_string(nf) + " gives " + std::to_string(fingers) + " fingers, and XOR2_X1 is drawn with 1 or 2");

    const Rules r(t);
    const auto [l, cap, poly_space, poly_activ, m1, m1_space, end, cut, poly_pad, via, via_side, via_end, half_contact, half_via] =
        std::tuple{r.l, r.cap, r.poly_space, r.poly_activ, r.m1, r.m1_space, r.end, r.cut, r.poly_pad, r.via, r.via_side, r.via_end, r.half_contact, r.half_via};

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
    b_right = std::max(b_right, b_left + t.length_for_area("M1_d", lower.height()));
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
    const Coord lower_centre = (lower.y0 + lower.y1) / 2;
    via_pin(c, t, s, "B", Direction::input, b_x, lower_centre);
    via_pin(c, t, s, "Y", Direction::output, s.track(y_track), lower_centre);

    char buffer[120];
    std::snprintf(buffer, sizeof buffer, "XOR2_X1 all ten devices: nf 1 (requested %d x base 1%s)", nf, nf > 1 ? ", fell back to the largest count legal for every device" : "");
    c.notes.push_back(buffer);
    return c;
}

// Two fingers leave the rows short. The NMOS fingers stand above the B poly
// line with a Metal1 strap for the series node x below them, the PMOS fingers
// hang below the A poly line with a strap for the series node p1 above them,
// and the band holds three tracks: Y lowest, n1 in the middle and p2 on top.
// Y leaves the PMOS row upwards and reaches the band through its Metal2 pin.
Cell build_fingered(const Tech& t, int nf, int fingers) {
    const Slice s = Slice::make(t);
    const Rules r(t);
    const auto [l, cap, poly_space, poly_activ, m1, m1_space, end, cut, poly_pad, via, via_side, via_end, half_contact, half_via] =
        std::tuple{r.l, r.cap, r.poly_space, r.poly_activ, r.m1, r.m1_space, r.end, r.cut, r.poly_pad, r.via, r.via_side, r.via_end, r.half_contact, r.half_via};
    const Coord track_height = via + 2 * via_side;
    const Coord pitch = track_height + m1_space;
    const Coord long_pad = t.length_for_area("M1_d", track_height);
    const Coord fn = nor_n / fingers, fa = aoi_n / fingers, fp = all_p / fingers;

    // poly lines and straps outside the rows
    const Rect bottom_line{0, s.tap_half + poly_activ, 0, s.tap_half + poly_activ + l};
    const Rect top_line{0, s.height - s.tap_half - poly_activ - l, 0, s.height - s.tap_half - poly_activ};
    // straps run beside the wide rails for over a micron, so they keep M1.e from them
    const Coord rail_space = t.rule("M1_e");
    const Rect low_strap{0, s.rail_half + rail_space, 0, s.rail_half + rail_space + m1};
    const Rect high_strap{0, s.height - s.rail_half - rail_space - m1, 0, s.height - s.rail_half - rail_space};

    // NMOS bottom clears the B line by its end caps and the x strap by M1.b
    const Coord pad = cut + 2 * t.rule("Cnt_c");
    auto contact_inset = [&](Coord finger) { return finger < pad ? (pad - cut) / 2 : t.rule("Cnt_c") + (finger - 2 * t.rule("Cnt_c") - cut) % (cut + t.rule("Cnt_b")) / 2; };
    const Coord n_bottom = t.snap_up(std::max({bottom_line.y1 + poly_space + cap, low_strap.y1 + m1_space + end - contact_inset(fn),
                                              low_strap.y1 + m1_space + end - contact_inset(fa), s.nmos_bottom}));
    const Coord p_top = std::min(top_line.y0 - poly_space - cap, s.pmos_top);

    Chain nor_nmos{"sg13_lv_nmos", fn, {{"VSS"}, {"n1"}, {"VSS"}, {"n1"}, {"VSS"}}, {{"A", l}, {"B", l}, {"B", l}, {"A", l}}};
    Chain nor_pmos{"sg13_lv_pmos", fp, {{"VDD"}, {"p1"}, {"n1"}, {"p1"}, {"VDD"}}, {{"A", l}, {"B", l}, {"B", l}, {"A", l}}};
    Chain aoi_nmos{"sg13_lv_nmos", fa, {{"VSS"}, {"Y"}, {"VSS"}, {"x"}, {"Y"}, {"x"}, {"VSS"}},
                   {{"n1", l}, {"n1", l}, {"B", l}, {"A", l}, {"A", l}, {"B", l}}};
    Chain aoi_pmos{"sg13_lv_pmos", fp, {{"p2"}, {"Y"}, {"p2"}, {"VDD"}, {"p2"}, {"VDD"}, {"p2"}},
                   {{"n1", l}, {"n1", l}, {"B", l}, {"A", l}, {"A", l}, {"B", l}}};

    std::vector<Coord> nor_gaps = shared_gaps(t, {&nor_nmos, &nor_pmos});
    std::vector<Coord> aoi_gaps = shared_gaps(t, {&aoi_nmos, &aoi_pmos});

    // input A pad on the lowest track left of the NOR, clear of the n1 drop
    const Coord a_x = s.track(0);
    const Coord a_right = std::max(a_x + half_via, a_x - half_via + long_pad);
    ChainPlace trial = place_chain(t, nor_nmos, 0, nor_gaps, 0, fn);
    const Coord left = t.snap_up(std::max(s.margin_activ, a_right + m1_space + m1 / 2 - trial.node_x[1]));
    const Coord aoi_left = left + chain_length(t, nor_nmos, nor_gaps) + t.rule("Act_b");

    ChainPlace nor_np = place_chain(t, nor_nmos, left, nor_gaps, n_bottom, n_bottom + fn);
    ChainPlace nor_pp = place_chain(t, nor_pmos, left, nor_gaps, p_top - fp, p_top);
    ChainPlace aoi_np = place_chain(t, aoi_nmos, aoi_left, aoi_gaps, n_bottom, n_bottom + fa);
    ChainPlace aoi_pp = place_chain(t, aoi_pmos, aoi_left, aoi_gaps, p_top - fp, p_top);

    // input B on its last gate column, its pad reaching a free Metal2 track
    const Coord b_gate = aoi_np.gate_left[5] + l / 2;
    int b_track = 0;
    while (s.track(b_track) - half_via < b_gate - half_contact) ++b_track;
    const Coord b_x = s.track(b_track);
    const Coord b_left = b_gate - half_contact;
    const Coord b_right = std::max({b_x + half_via, b_left + long_pad});

    const Coord right = std::max(aoi_pp.activ_right + s.margin_activ, b_right + s.margin_metal1);
    const int sites = static_cast<int>((right + s.site - 1) / s.site);

    Cell c = start_cell("XOR2_X1", sites, t, s);
    draw_chain(c, t, nor_nmos, nor_np, false);
    draw_chain(c, t, nor_pmos, nor_pp, true);
    draw_chain(c, t, aoi_nmos, aoi_np, false);
    draw_chain(c, t, aoi_pmos, aoi_pp, true);

    // band tracks
    Coord band_low = 0, band_high = s.height;
    for (const ChainPlace* p : {&nor_np, &aoi_np})
        for (const auto& r : p->node_metal)
            if (!r.empty()) band_low = std::max(band_low, r.y1 + m1_space);
    for (const ChainPlace* p : {&nor_pp, &aoi_pp})
        for (const auto& r : p->node_metal)
            if (!r.empty()) band_high = std::min(band_high, r.y0 - m1_space);
    auto track = [&](int k) { return Rect{0, band_low + k * pitch, 0, band_low + k * pitch + track_height}; };
    if (track(2).y1 > band_high) throw ParameterError("the band of XOR2_X1 at nf = " + std::to_string(nf) + " holds fewer than three tracks");
    const Rect y_track = track(0), n1_track = track(1), p2_track = track(2);
    auto centre = [](const Rect& r) { return (r.y0 + r.y1) / 2; };

    // gates, with A joined over the top line and B under the bottom line
    for (const auto* pair : {&nor_np, &aoi_np}) {
        const Chain& chain = pair == &nor_np ? nor_nmos : aoi_nmos;
        for (std::size_t g = 0; g < chain.gates.size(); ++g) {
            const std::string& net = chain.gates[g].net;
            Coord y0 = net == "B" ? bottom_line.y0 : n_bottom - cap;
            Coord y1 = net == "A" ? top_line.y1 : p_top + cap;
            c.add("GatPoly", {pair->gate_left[g], y0, pair->gate_left[g] + l, y1}, net);
        }
    }
    c.add("GatPoly", {nor_np.gate_left[0], top_line.y0, aoi_np.gate_left[4] + l, top_line.y1}, "A");
    c.add("GatPoly", {nor_np.gate_left[1], bottom_line.y0, aoi_np.gate_left[5] + l, bottom_line.y1}, "B");

    auto contact = [&](Coord x, const Rect& on, const std::string& net) {
        c.add("GatPoly", centred(x, centre(on), poly_pad, poly_pad), net);
        c.add("Cont", centred(x, centre(on), cut, cut), net);
    };
    auto metal = [&](Coord x0, Coord x1, const Rect& on, const std::string& net) { c.add("Metal1", {x0, on.y0, x1, on.y1}, net); };
    auto vertical = [&](Coord x, Coord y0, Coord y1, const std::string& net) { c.add("Metal1", {x - m1 / 2, y0, x + m1 / 2, y1}, net); };

    // supplies straight to the rails
    for (const auto* pair : {&nor_np, &aoi_np}) {
        const Chain& chain = pair == &nor_np ? nor_nmos : aoi_nmos;
        for (std::size_t i = 0; i < chain.nodes.size(); ++i)
            if (chain.nodes[i].net == "VSS") vertical(pair->node_x[i], 0, pair->node_metal[i].y1, "VSS");
    }
    for (const auto* pair : {&nor_pp, &aoi_pp}) {
        const Chain& chain = pair == &nor_pp ? nor_pmos : aoi_pmos;
        for (std::size_t i = 0; i < chain.nodes.size(); ++i)
            if (chain.nodes[i].net == "VDD") vertical(pair->node_x[i], pair->node_metal[i].y0, s.height, "VDD");
    }

    // p1 strapped above the NOR's PMOS, x below the AOI's NMOS
    for (std::size_t i : {1u, 3u}) vertical(nor_pp.node_x[i], nor_pp.node_metal[i].y0, high_strap.y1, "p1");
    metal(nor_pp.node_x[1] - m1 / 2, nor_pp.node_x[3] + m1 / 2, high_strap, "p1");
    for (std::size_t i : {3u, 5u}) vertical(aoi_np.node_x[i], low_strap.y0, aoi_np.node_metal[i].y1, "x");
    metal(aoi_np.node_x[3] - m1 / 2, aoi_np.node_x[5] + m1 / 2, low_strap, "x");

    // n1 on the middle track, with contacts on both AOI n1 gates
    for (std::size_t i : {1u, 3u}) vertical(nor_np.node_x[i], nor_np.node_metal[i].y0, n1_track.y1, "n1");
    vertical(nor_pp.node_x[2], n1_track.y0, nor_pp.node_metal[2].y1, "n1");
    const Coord c0 = aoi_np.gate_left[0] + l / 2, c1 = aoi_np.gate_left[1] + l / 2;
    contact(c0, n1_track, "n1");
    contact(c1, n1_track, "n1");
    metal(nor_np.node_x[1] - m1 / 2, c1 + half_contact, n1_track, "n1");

    // p2 on the top track
    for (std::size_t i : {0u, 2u, 4u, 6u}) vertical(aoi_pp.node_x[i], p2_track.y0, aoi_pp.node_metal[i].y1, "p2");
    metal(aoi_pp.node_x[0] - m1 / 2, aoi_pp.node_x[6] + m1 / 2, p2_track, "p2");

    // Y on the lowest track from the NMOS, over the PMOS from its own node
    const Coord y_node = aoi_np.node_x[1];
    int y_pin = 0;
    while (s.track(y_pin + 1) <= y_node) ++y_pin;
    if (y_node - s.track(y_pin) > s.track(y_pin + 1) - y_node) ++y_pin;
    const Coord y_x = s.track(y_pin);
    for (std::size_t i : {1u, 4u}) vertical(aoi_np.node_x[i], aoi_np.node_metal[i].y0, y_track.y1, "Y");
    metal(std::min(y_x - half_via, y_node - m1 / 2), aoi_np.node_x[4] + m1 / 2, y_track, "Y");
    const Rect y_high{0, high_strap.y1 - track_height, 0, high_strap.y1};
    vertical(y_node, aoi_pp.node_metal[1].y0, y_high.y1, "Y");
    metal(std::min(y_x - half_via, y_node - m1 / 2), std::max(y_x + half_via, y_node + m1 / 2), y_high, "Y");
    const Coord metal2 = t.rule("Mn_a");
    Rect y_pin_shape{y_x - metal2 / 2, centre(y_track) - via / 2 - via_end, y_x - metal2 / 2 + metal2, centre(y_high) + via / 2 + via_end};
    for (Coord y : {centre(y_track), centre(y_high)}) c.add("Via1", centred(y_x, y, via, via), "Y");

    // input A left of the NOR, poly bar to its first gate
    contact(a_x, y_track, "A");
    c.add("GatPoly", {a_x, centre(y_track) - poly_pad / 2, nor_np.gate_left[0] + l, centre(y_track) - poly_pad / 2 + poly_pad}, "A");
    metal(a_x - half_via, a_right, y_track, "A");

    // input B on its last gate column
    contact(b_gate, y_track, "B");
    metal(b_left, b_right, y_track, "B");

    // pins, Y's reaching from the band to its pad over the PMOS row
    via_pin(c, t, s, "A", Direction::input, a_x, centre(y_track));
    via_pin(c, t, s, "B", Direction::input, b_x, centre(y_track));
    metal2_pin(c, "Y", Direction::output, y_pin_shape, centre(y_track));

    char buffer[160];
    std::snprintf(buffer, sizeof buffer, "XOR2_X1 all ten devices: nf %d (requested %d x base 1%s)", fingers, nf,
                  fingers < nf ? ", fell back to the largest count legal for every device" : "");
    c.notes.push_back(buffer);
    c.drawn_nf = fingers;
    return c;
}

const Register xor2_x1("XOR2_X1", build_xor2);

}

}

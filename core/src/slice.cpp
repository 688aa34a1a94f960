#include "slice.hpp"

#include <algorithm>

namespace baud {

Slice Slice::make(const Tech& t) {
    Slice s;
    // poly end caps keep Gat.d from the tap strips, and NMOS gates pSD.j from the ptap implant
    s.nmos_bottom = std::max(s.tap_half + t.rule("Gat_d") + t.rule("Gat_c"), s.tap_half + t.rule("pSD_c1") + t.rule("pSD_j"));
    s.nmos_top = s.nwell_edge - t.rule("NW_d");
    s.pmos_bottom = std::max(s.nwell_edge + t.rule("NW_c"), s.psd_low + t.rule("pSD_i"));
    s.pmos_top = std::min(s.psd_high - t.rule("pSD_i"), s.height - s.tap_half - t.rule("Gat_d") - t.rule("Gat_c"));
    // band Metal1 keeps M1.b from the contact Metal1 of both rows
    s.band_low = s.nmos_top - t.rule("Cnt_c") + t.rule("M1_c1") + t.rule("M1_b");
    s.band_high = s.pmos_bottom + t.rule("Cnt_c") - t.rule("M1_c1") - t.rule("M1_b");
    s.band_centre = (s.band_low + s.band_high) / 2;

    // Cell Metal2 keeps M2.b from the grid's via pads. A gap of exactly M2.b
    // passes the kit's deck, and the keep-out is the first grid point past it.
    s.metal2_keepout = t.snap_up(grid_via_reach + t.rule("Mn_b") + 1);

    // half of each spacing rule on either side of an abutment
    s.margin_activ = std::max(t.snap_up(t.rule("Act_b") / 2), t.rule("pSD_c") - s.psd_side);
    s.margin_poly = t.snap_up(t.rule("Gat_b") / 2);
    s.margin_metal1 = t.snap_up(t.rule("M1_b") / 2);
    return s;
}

Cell start_cell(const std::string& name, int sites, const Tech& t, const Slice& s) {
    Cell c;
    c.name = name;
    c.width = sites * s.site;
    c.height = s.height;
    const Coord w = c.width;

    c.add("prBoundary", "boundary", {0, 0, w, s.height});

    // rails
    c.add("Metal1", {0, -s.rail_half, w, s.rail_half}, "VSS");
    c.add("Metal1", "pin", {0, -s.rail_half, w, s.rail_half}, "VSS");
    c.add("Metal1", {0, s.height - s.rail_half, w, s.height + s.rail_half}, "VDD");
    c.add("Metal1", "pin", {0, s.height - s.rail_half, w, s.height + s.rail_half}, "VDD");
    c.labels.push_back({"Metal1", "text", w / 2, 0, "VSS"});
    c.labels.push_back({"Metal1", "text", w / 2, s.height, "VDD"});
    c.pins.push_back({"VDD", Direction::inout, true});
    c.pins.push_back({"VSS", Direction::inout, true});

    // taps and wells
    tap_strip(c, t, TapKind::ptap1, 0, w, 0, s.site);
    tap_strip(c, t, TapKind::ntap1, 0, w, s.height, s.site);
    c.add("NWell", {-s.nwell_side, s.nwell_edge, w + s.nwell_side, s.nwell_top});
    c.add("pSD", {-s.psd_side, s.psd_low, w + s.psd_side, s.psd_high});
    return c;
}

Rect band_pad(const Slice& s, Coord x0, Coord x1) { return {x0, s.band_low, x1, s.band_high}; }

Coord pad_half(const Tech& t, const Slice& s) {
    Coord width = std::max(t.length_for_area("M1_d", s.band_high - s.band_low), t.rule("V1_a") + 2 * t.rule("V1_c"));
    return t.snap_up(width / 2);
}

void band_metal(Cell& cell, const Tech&, const Slice& s, Coord x0, Coord x1, const std::string& net) {
    cell.add("Metal1", band_pad(s, x0, x1), net);
}

void gate_contact(Cell& cell, const Tech& t, const Slice& s, Coord x, const std::string& net, Coord half_width) {
    const Coord cut = t.rule("Cnt_a");
    const Coord pad = cut + 2 * t.rule("Cnt_d");
    cell.add("GatPoly", centred(x, s.band_centre, pad, pad), net);
    cell.add("Cont", centred(x, s.band_centre, cut, cut), net);
    if (half_width == 0) {
        const Coord half = pad_half(t, s);
        band_metal(cell, t, s, x - half, x + half, net);
        return;
    }
    const Coord height = std::max(s.band_high - s.band_low, t.length_for_area("M1_d", 2 * half_width));
    cell.add("Metal1", centred(x, s.band_centre, 2 * half_width, height), net);
}

void metal2_pin(Cell& cell, const std::string& net, Direction direction, const Rect& shape, Coord label_y) {
    cell.add("Metal2", shape, net);
    cell.add("Metal2", "pin", shape, net);
    cell.labels.push_back({"Metal2", "text", (shape.x0 + shape.x1) / 2, label_y, net});
    cell.pins.push_back({net, direction, false});
}

void via_pin(Cell& cell, const Tech& t, const Slice& s, const std::string& net, Direction direction, Coord x, Coord y) {
    const Coord via = t.rule("V1_a");
    const Coord width = t.rule("Mn_a");
    Rect shape = centred(x, y, width, t.length_for_area("Mn_d", width));

    // clear of the keep-out, with the Via1's endcaps kept
    const Coord low = s.metal2_keepout, high = s.height - s.metal2_keepout;
    if (shape.y0 < low) shape = shape.moved(0, low - shape.y0);
    if (shape.y1 > high) shape = shape.moved(0, high - shape.y1);
    const Coord end = via / 2 + t.rule("Mn_c1");
    if (shape.y0 < low || shape.y0 > y - end || shape.y1 < y + end)
        throw ParameterError("pin " + net + ": its Via1 at y = " + um(y) + " um leaves no room for its Metal2 outside the rail keep-out of " +
                             um(s.metal2_keepout) + " um");

    cell.add("Via1", centred(x, y, via, via), net);
    metal2_pin(cell, net, direction, shape, y);
}

void signal_pin(Cell& cell, const Tech& t, const Slice& s, const std::string& net, Direction direction, int k) {
    const Coord x = s.track(k);
    const Coord via = t.rule("V1_a");
    if (s.band_high - s.band_low < via + 2 * t.rule("V1_c1"))
        throw ParameterError("the band is too low for a Via1 with its endcaps");
    band_metal(cell, t, s, x - via / 2 - t.rule("V1_c"), x + via / 2 + t.rule("V1_c"), net);
    via_pin(cell, t, s, net, direction, x, s.band_centre);
}

FingerChoice choose_fingers(const Tech& t, Coord w, int base, int request, Coord row) {
    return choose_group_fingers(t, {{"device", w, base, row}}, request);
}

FingerChoice choose_group_fingers(const Tech& t, const std::vector<FingerDevice>& group, int request) {
    if (group.empty()) throw ParameterError("a finger group needs at least one device");
    if (request < 1) throw ParameterError("nf = " + std::to_string(request) + " must be at least 1");
    const int base = group.front().base;
    for (const auto& d : group) {
        if (d.base != base)
            throw ParameterError("devices " + group.front().name + " and " + d.name + " share gates but have base counts " +
                                 std::to_string(base) + " and " + std::to_string(d.base));
        if (d.w <= 0 || d.base < 1) throw ParameterError("device " + d.name + " needs a positive width and base count");
    }

    auto legal = [&](long long n) {
        for (const auto& d : group) {
            if (d.w % n != 0) return false;
            const Coord f = d.w / n;
            if (!t.on_grid(f) || f < t.rule("Act_a") || f > d.row) return false;
        }
        return true;
    };
    // no finger is narrower than Act.a, which bounds the search for a large request
    const long long wanted = static_cast<long long>(base) * request;
    long long top = wanted;
    for (const auto& d : group) top = std::min<long long>(top, d.w / t.rule("Act_a"));
    for (long long n = top; n >= base; --n)
        if (legal(n)) return {static_cast<int>(n), n != wanted};

    for (const auto& d : group)
        if (d.w > d.row * std::max<long long>(top, base))
            throw ParameterError("nf: " + d.name + " of w = " + um(d.w) + " um is taller than its row, " + um(d.row) +
                                 " um, in the most fingers it may take, " + std::to_string(std::max<long long>(top, base)));

    std::string names;
    for (const auto& d : group) names += (names.empty() ? "" : ", ") + d.name + " w = " + std::to_string(d.w) + " nm";
    throw ParameterError("nf: no finger count from " + std::to_string(base) + " to " + std::to_string(wanted) + " is legal for every device of " + names);
}

}

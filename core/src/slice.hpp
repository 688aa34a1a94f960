#pragma once

#include <string>
#include <vector>

#include "geometry.hpp"
#include "primitives.hpp"

namespace baud {

// The slice template of doc/slice_template.rst. Edges are the library's
// choice, finger limits follow from them and the kit's rules.
struct Slice {
    Coord site = 480;
    Coord height = 3780;
    Coord rail_half = 220;
    Coord tap_half = 150;
    Coord nwell_edge = 1750;
    Coord nwell_top = 4170;
    Coord nwell_side = 240;
    Coord psd_low = 1760;
    Coord psd_high = 3600;
    Coord psd_side = 70;
    Coord band_centre = 1750;
    Coord band_low = 0, band_high = 0;
    // reach of the Metal2 pad of the power grid's Via1 from a rail centre, VIA_via1_2_2200_440_1_5_410_410 of the ORFS platform
    static constexpr Coord grid_via_reach = 145;
    Coord metal2_keepout = 0;

    Coord nmos_bottom = 0, nmos_top = 0, pmos_bottom = 0, pmos_top = 0;
    Coord margin_activ = 0, margin_poly = 0, margin_metal1 = 0;

    static Slice make(const Tech& t);
    Coord nmos_row() const { return nmos_top - nmos_bottom; }
    Coord pmos_row() const { return pmos_top - pmos_bottom; }
    Coord track(int k) const { return site / 2 + k * site; }
};

Cell start_cell(const std::string& name, int sites, const Tech& t, const Slice& s);

// poly pad with one contact and its Metal1 pad, centred in the band; a
// narrower pad grows taller to keep M1.d, where no row Metal1 is beside it
void gate_contact(Cell& cell, const Tech& t, const Slice& s, Coord x, const std::string& net, Coord half_width = 0);
// Metal1 in the band from x0 to x1, tall enough to land a Via1
void band_metal(Cell& cell, const Tech& t, const Slice& s, Coord x0, Coord x1, const std::string& net);
Rect band_pad(const Slice& s, Coord x0, Coord x1);
// half width of a square Metal1 pad in the band that meets M1.d alone
Coord pad_half(const Tech& t, const Slice& s);
// a Metal2 pin shape with its label, listed as a pin of the cell
void metal2_pin(Cell& cell, const std::string& net, Direction direction, const Rect& shape, Coord label_y);
// Via1 at (x, y) under a Metal2 pin of the least length, on Metal1 the caller
// draws; a pin near a rail slides away from it to keep the Metal2 keep-out
void via_pin(Cell& cell, const Tech& t, const Slice& s, const std::string& net, Direction direction, Coord x, Coord y);
// Via1 on the band and a vertical Metal2 pin on track k
void signal_pin(Cell& cell, const Tech& t, const Slice& s, const std::string& net, Direction direction, int k);

// the finger count a device takes at nf times its base count
struct FingerChoice {
    int count = 1;
    bool fell_back = false;
};
FingerChoice choose_fingers(const Tech& t, Coord w, int base, int request, Coord row);

// Devices that share gate columns or diffusion take one count, the largest
// from their common base count up to nf times it that is legal for every one.
struct FingerDevice {
    std::string name;
    Coord w = 0;
    int base = 1;
    Coord row = 0;
};
FingerChoice choose_group_fingers(const Tech& t, const std::vector<FingerDevice>& group, int request);

}

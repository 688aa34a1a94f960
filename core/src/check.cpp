#include "check.hpp"

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <tuple>
#include <unordered_map>

#include "merge.hpp"
#include "slice.hpp"

namespace baud {

namespace {

// the tech JSON names the Metal2 rules Mn_*, the kit's deck reports them as M2.*
std::string rule_name(const std::string& key) {
    std::string out = key.rfind("Mn_", 0) == 0 ? "M2" + key.substr(2) : key;
    auto pos = out.find('_');
    if (pos != std::string::npos) out[pos] = '.';
    return out;
}

// Boost.Polygon takes a rectangle given corner first as the same rectangle, so a probe is measured that way too
Rect normalised(const Rect& r) {
    return {std::min(r.x0, r.x1), std::min(r.y0, r.y1), std::max(r.x0, r.x1), std::max(r.y0, r.y1)};
}

std::string at(const Rect& r) {
    return "(" + um(r.x0) + ", " + um(r.y0) + ")-(" + um(r.x1) + ", " + um(r.y1) + ")";
}

// Rectangles filed in square buckets, so that a measurement visits only the
// rectangles near a shape and the check grows with the number of shapes, not
// with its square. A rectangle is filed in every bucket it reaches.
class Neighbours {
public:
    explicit Neighbours(std::vector<Rect> rects) : rects_(std::move(rects)), seen_(rects_.size(), 0) {
        for (std::size_t i = 0; i < rects_.size(); ++i) {
            const Rect& r = rects_[i];
            if (r.empty()) continue;
            for (Coord bx = bucket(r.x0); bx <= bucket(r.x1 - 1); ++bx)
                for (Coord by = bucket(r.y0); by <= bucket(r.y1 - 1); ++by) buckets_[key(bx, by)].push_back(i);
        }
    }

    const Rect& operator[](std::size_t i) const { return rects_[i]; }

    // indices in ascending order of the rectangles that share area with the window
    std::vector<std::size_t> overlapping(const Rect& window) const {
        std::vector<std::size_t> out;
        if (window.empty()) return out;
        ++stamp_;
        for (Coord bx = bucket(window.x0); bx <= bucket(window.x1 - 1); ++bx)
            for (Coord by = bucket(window.y0); by <= bucket(window.y1 - 1); ++by) {
                auto it = buckets_.find(key(bx, by));
                if (it == buckets_.end()) continue;
                for (std::size_t i : it->second)
                    if (seen_[i] != stamp_ && rects_[i].overlaps(window)) {
                        seen_[i] = stamp_;
                        out.push_back(i);
                    }
            }
        std::sort(out.begin(), out.end());
        return out;
    }

    // whether the rectangles together cover r, as Region::covers judges it, from those near r alone
    bool cover(const Rect& r) const {
        std::vector<Rect> near;
        for (std::size_t i : overlapping(normalised(r))) near.push_back(rects_[i]);
        return Region(near).covers(r);
    }

    bool touch(const Rect& r) const { return !r.empty() && !overlapping(r).empty(); }

private:
    static constexpr Coord side = 1000;
    static Coord bucket(Coord v) { return v >= 0 ? v / side : -((-v + side - 1) / side); }
    static std::uint64_t key(Coord bx, Coord by) {
        return (static_cast<std::uint64_t>(bx) << 32) ^ (static_cast<std::uint64_t>(by) & 0xffffffffULL);
    }

    std::vector<Rect> rects_;
    std::unordered_map<std::uint64_t, std::vector<std::size_t>> buckets_;
    mutable std::vector<std::uint64_t> seen_;
    mutable std::uint64_t stamp_ = 0;
};

// the boxes of every polygon in one list, in polygon order, each with the index of its polygon
struct PolygonBoxes {
    std::vector<std::vector<Rect>> polygons;
    std::vector<std::size_t> polygon;
    Neighbours index;

    explicit PolygonBoxes(std::vector<std::vector<Rect>> boxes) : polygons(std::move(boxes)), index(flatten()) {}

private:
    std::vector<Rect> flatten() {
        std::vector<Rect> all;
        for (std::size_t p = 0; p < polygons.size(); ++p)
            for (const auto& box : polygons[p]) {
                all.push_back(box);
                polygon.push_back(p);
            }
        return all;
    }
};

class Checker {
public:
    Checker(const Cell& cell, const Tech& t) : cell_(cell), t_(t) {}

    void report(const std::string& key, const std::string& layer, const std::string& what, const Rect& where) {
        out.push_back({rule_name(key), layer + " " + rule_name(key) + " " + what + " at " + at(where), where});
    }

    Region region(const std::string& layer) const { return Region(cell_.rects(layer)); }

    void width(const std::string& layer, const std::string& key) {
        Coord w = t_.rule(key);
        for (const auto& r : region(layer).narrower_than(w).boxes())
            report(key, layer, "width below " + um(w) + " um", r);
    }

    void space(const std::string& layer, const std::string& key) {
        Coord s = t_.rule(key);
        Region reg = region(layer);
        for (const auto& r : reg.gaps_narrower_than(s).boxes())
            report(key, layer, "space below " + um(s) + " um", r);

        // Corners of separate polygons are measured along the diagonal, as the kit's deck does.
        // Pairs are reported in the order of polygon, other polygon, box and other box.
        PolygonBoxes all(reg.polygon_boxes());
        std::vector<std::tuple<std::size_t, std::size_t, std::size_t, std::size_t>> pairs;
        for (std::size_t ai = 0; ai < all.polygon.size(); ++ai) {
            const Rect& a = all.index[ai];
            for (std::size_t bi : all.index.overlapping(a.grown(s, s))) {
                if (all.polygon[bi] <= all.polygon[ai]) continue;
                const Rect& b = all.index[bi];
                Coord dx = std::max(a.x0 - b.x1, b.x0 - a.x1);
                Coord dy = std::max(a.y0 - b.y1, b.y0 - a.y1);
                if (dx > 0 && dy > 0 && dx * dx + dy * dy < s * s) pairs.emplace_back(all.polygon[ai], all.polygon[bi], ai, bi);
            }
        }
        std::sort(pairs.begin(), pairs.end());
        for (const auto& [i, j, ai, bi] : pairs) {
            const Rect& a = all.index[ai];
            const Rect& b = all.index[bi];
            report(key, layer, "corner space below " + um(s) + " um",
                   {std::min(a.x1, b.x1), std::min(a.y1, b.y1), std::max(a.x0, b.x0), std::max(a.y0, b.y0)});
        }
    }

    // wide-line space: a part wider than width_key that runs beside other metal for more than run_key
    void wide_space(const std::string& layer, const std::string& key, const std::string& width_key, const std::string& run_key) {
        const Coord s = t_.rule(key);
        const Coord wide = t_.rule(width_key);
        const Coord run = t_.rule(run_key);
        Region reg = region(layer);
        Region opened = reg - reg.narrower_than(wide + t_.grid());
        PolygonBoxes all(reg.polygon_boxes());
        for (const auto& a : opened.boxes())
            for (std::size_t bi : all.index.overlapping(a.grown(s, s))) {
                const Rect& b = all.index[bi];
                Coord gap_x = std::max(a.x0 - b.x1, b.x0 - a.x1);
                Coord gap_y = std::max(a.y0 - b.y1, b.y0 - a.y1);
                Coord run_x = std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
                Coord run_y = std::min(a.y1, b.y1) - std::max(a.y0, b.y0);
                bool beside_y = gap_y > 0 && gap_y < s && run_x > run;
                bool beside_x = gap_x > 0 && gap_x < s && run_y > run;
                if (beside_x || beside_y)
                    report(key, layer, "space below " + um(s) + " um beside a line wider than " + um(wide) + " um",
                           {std::max(a.x0, b.x0), std::min(a.y1, b.y1), std::min(a.x1, b.x1), std::max(a.y0, b.y0)});
            }
    }

    void area(const std::string& layer, const std::string& key) {
        double minimum = t_.value(key) * 1e6;
        Region reg = region(layer);
        auto areas = reg.polygon_areas_nm2();
        auto bounds = reg.polygon_bounds();
        for (std::size_t i = 0; i < areas.size(); ++i)
            if (areas[i] + 0.5 < minimum) {
                char buffer[64];
                std::snprintf(buffer, sizeof buffer, "area %.4f um2 below %.4f um2", areas[i] / 1e6, minimum / 1e6);
                report(key, layer, buffer, bounds[i]);
            }
    }

    void exact_size(const std::string& layer, const std::string& key) {
        Coord a = t_.rule(key);
        for (const auto& r : cell_.rects(layer))
            if (r.width() != a || r.height() != a) report(key, layer, "cut is not " + um(a) + " um square", r);
    }

    // outer covers inner by side on all sides and by end on two opposite sides
    void enclosure(const std::string& inner, const std::string& outer, const std::string& side_key, const std::string& end_key) {
        Neighbours o(cell_.rects(outer));
        Coord side = t_.enclosure(side_key);
        Coord end = t_.enclosure(end_key);
        for (const auto& r : cell_.rects(inner)) {
            if (!o.cover(r.grown(side, side))) {
                report(side_key, outer, "enclosure of " + inner + " below " + um(side) + " um", r);
                continue;
            }
            if (!o.cover(r.grown(end, side)) && !o.cover(r.grown(side, end)))
                report(end_key, outer, "endcap enclosure of " + inner + " below " + um(end) + " um", r);
        }
    }

    void contacts() {
        Neighbours activ(cell_.rects("Activ"));
        Neighbours poly(cell_.rects("GatPoly"));
        Coord activ_enclosure = t_.rule("Cnt_c");
        Coord poly_enclosure = t_.rule("Cnt_d");
        Coord to_poly = t_.rule("Cnt_f");
        Coord to_activ = t_.rule("Cnt_e");
        for (const auto& r : cell_.rects("Cont")) {
            bool on_activ = activ.touch(r);
            bool on_poly = poly.touch(r);
            if (on_activ && on_poly) {
                report("Cnt_j", "Cont", "on GatPoly over Activ", r);
            } else if (on_activ) {
                if (!activ.cover(r.grown(activ_enclosure, activ_enclosure)))
                    report("Cnt_c", "Activ", "enclosure of Cont below " + um(activ_enclosure) + " um", r);
                if (poly.touch(r.grown(to_poly - 1, to_poly - 1)))
                    report("Cnt_f", "Cont", "on Activ closer than " + um(to_poly) + " um to GatPoly", r);
            } else if (on_poly) {
                if (!poly.cover(r.grown(poly_enclosure, poly_enclosure)))
                    report("Cnt_d", "GatPoly", "enclosure of Cont below " + um(poly_enclosure) + " um", r);
                if (activ.touch(r.grown(to_activ - 1, to_activ - 1)))
                    report("Cnt_e", "Cont", "on GatPoly closer than " + um(to_activ) + " um to Activ", r);
            } else {
                report("Cnt_g", "Cont", "outside Activ and GatPoly", r);
            }
        }
    }

    // a connected piece of one layer that holds shapes of two named nets
    void shorts(const std::string& layer) {
        Region all;
        for (const auto& s : cell_.shapes)
            if (s.layer == layer) all.add(s.box);
        PolygonBoxes pieces(all.polygon_boxes());

        // A shape lies in the pieces that cover it, which are among those it shares area with.
        // A shape of no area is covered by every piece, as Region::covers finds.
        std::vector<std::set<std::string>> nets(pieces.polygons.size());
        for (const auto& s : cell_.shapes) {
            if (s.layer != layer || s.net.empty()) continue;
            const Rect box = normalised(s.box);
            if (box.empty()) {
                for (auto& piece : nets) piece.insert(s.net);
                continue;
            }
            std::map<std::size_t, std::vector<Rect>> near;
            for (std::size_t i : pieces.index.overlapping(box)) near[pieces.polygon[i]].push_back(pieces.index[i]);
            for (const auto& [piece, boxes] : near)
                if (Region(boxes).covers(s.box)) nets[piece].insert(s.net);
        }
        for (std::size_t p = 0; p < pieces.polygons.size(); ++p) {
            const auto& boxes = pieces.polygons[p];
            const auto& names_here = nets[p];
            if (names_here.size() < 2) continue;
            std::string names;
            for (const auto& n : names_here) names += (names.empty() ? "" : " and ") + n;
            Rect where = boxes.front();
            for (const auto& b : boxes) where = {std::min(where.x0, b.x0), std::min(where.y0, b.y0), std::max(where.x1, b.x1), std::max(where.y1, b.y1)};
            out.push_back({"short", layer + " short joins " + names + " at " + at(where), where});
        }
    }

    // Metal2 of a row cell keeps clear of the power grid's vias on both rails
    void rail_keepout(const Slice& s) {
        const std::pair<const char*, Coord> rails[] = {{"VSS", 0}, {"VDD", s.height}};
        for (const auto& shape : cell_.shapes) {
            if (shape.layer != "Metal2" || shape.purpose != "drawing") continue;
            const Rect r = normalised(shape.box);
            for (const auto& [rail, centre] : rails) {
                if (std::max({r.y0 - centre, centre - r.y1, Coord{0}}) >= s.metal2_keepout) continue;
                const std::string net = shape.net.empty() ? "" : " of " + shape.net;
                out.push_back({"keep-out", "Metal2" + net + " keep-out below " + um(s.metal2_keepout) + " um from the " + rail +
                                               " rail centre at " + at(r), r});
            }
        }
    }

    void grid() {
        for (const auto& s : cell_.shapes) {
            const Rect& r = s.box;
            if (!t_.on_grid(r.x0) || !t_.on_grid(r.y0) || !t_.on_grid(r.x1) || !t_.on_grid(r.y1))
                report("grid", s.layer, "off the " + um(t_.grid()) + " um grid", r);
        }
    }

    std::vector<Violation> out;

private:
    const Cell& cell_;
    const Tech& t_;
};

}

std::vector<Violation> check_cell(const Cell& cell, const Tech& t) {
    Checker c(cell, t);
    c.grid();
    for (const char* layer : {"GatPoly", "Metal1", "Metal2"}) c.shorts(layer);

    c.width("Activ", "Act_a");
    c.space("Activ", "Act_b");
    c.area("Activ", "Act_d");

    c.width("GatPoly", "Gat_a");
    c.space("GatPoly", "Gat_b");
    c.area("GatPoly", "Gat_e");

    c.exact_size("Cont", "Cnt_a");
    c.space("Cont", "Cnt_b");
    c.contacts();

    c.width("Metal1", "M1_a");
    c.space("Metal1", "M1_b");
    c.wide_space("Metal1", "M1_e", "M1_e_w", "M1_e_cr");
    c.area("Metal1", "M1_d");
    c.enclosure("Cont", "Metal1", "M1_c", "M1_c1");

    c.exact_size("Via1", "V1_a");
    c.space("Via1", "V1_b");
    c.enclosure("Via1", "Metal1", "V1_c", "V1_c1");

    c.width("Metal2", "Mn_a");
    c.space("Metal2", "Mn_b");
    c.wide_space("Metal2", "Mn_e", "Mn_e_w", "Mn_e_cr");
    c.area("Metal2", "Mn_d");
    c.enclosure("Via1", "Metal2", "Mn_c", "Mn_c1");

    // a primitive drawn alone at the origin has no rails, and no boundary
    if (!cell.rects("prBoundary", "boundary").empty()) c.rail_keepout(Slice::make(t));
    return c.out;
}

std::string describe(const std::vector<Violation>& violations) {
    std::ostringstream s;
    for (const auto& v : violations) s << v.message << "\n";
    return s.str();
}

}

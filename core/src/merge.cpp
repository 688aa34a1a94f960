#include "merge.hpp"

#include <boost/polygon/polygon.hpp>

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

namespace baud {

namespace {

using Set = gtl::polygon_90_set_data<Coord>;
using Box = gtl::rectangle_data<Coord>;
using Poly = gtl::polygon_90_with_holes_data<Coord>;

Set to_set(const std::vector<Rect>& doubled) {
    Set s;
    for (const auto& r : doubled)
        if (!r.empty()) s.insert(Box(r.x0, r.y0, r.x1, r.y1));
    s.clean();
    return s;
}

std::vector<Rect> from_set(const Set& s) {
    std::vector<Box> boxes;
    s.get_rectangles(boxes);
    std::vector<Rect> out;
    for (const auto& b : boxes)
        out.push_back({gtl::xl(b), gtl::yl(b), gtl::xh(b), gtl::yh(b)});
    return out;
}

Rect doubled(const Rect& r) { return {2 * r.x0, 2 * r.y0, 2 * r.x1, 2 * r.y1}; }

}

Region::Region(const std::vector<Rect>& rects) {
    for (const auto& r : rects) add(r);
}

void Region::add(const Rect& r) { doubled_.push_back(doubled(r)); }

bool Region::empty() const { return to_set(doubled_).empty(); }

Region Region::operator-(const Region& other) const {
    Set a = to_set(doubled_), b = to_set(other.doubled_);
    Set r = a - b;
    Region out;
    for (const auto& box : from_set(r)) out.doubled_.push_back(box);
    return out;
}

Region Region::operator&(const Region& other) const {
    Set a = to_set(doubled_), b = to_set(other.doubled_);
    Set r = a & b;
    Region out;
    for (const auto& box : from_set(r)) out.doubled_.push_back(box);
    return out;
}

Region Region::operator|(const Region& other) const {
    Region out = *this;
    out.doubled_.insert(out.doubled_.end(), other.doubled_.begin(), other.doubled_.end());
    return out;
}

Region Region::narrower_than(Coord width) const {
    Set s = to_set(doubled_);
    Set opened = s;
    opened.shrink(width - 1, width - 1, width - 1, width - 1);
    opened.bloat(width - 1, width - 1, width - 1, width - 1);
    Set r = s - opened;
    Region out;
    for (const auto& box : from_set(r)) out.doubled_.push_back(box);
    return out;
}

Region Region::gaps_narrower_than(Coord space) const {
    Set s = to_set(doubled_);
    Set closed = s;
    closed.bloat(space - 1, space - 1, space - 1, space - 1);
    closed.shrink(space - 1, space - 1, space - 1, space - 1);
    Set r = closed - s;
    Region out;
    for (const auto& box : from_set(r)) out.doubled_.push_back(box);
    return out;
}

Region Region::grown(Coord dx, Coord dy) const {
    Set s = to_set(doubled_);
    s.bloat(2 * dx, 2 * dx, 2 * dy, 2 * dy);
    Region out;
    for (const auto& box : from_set(s)) out.doubled_.push_back(box);
    return out;
}

bool Region::covers(const Rect& r) const {
    Set probe;
    Rect d = doubled(r);
    probe.insert(Box(d.x0, d.y0, d.x1, d.y1));
    Set rest = probe - to_set(doubled_);
    return rest.empty();
}

std::vector<Rect> Region::boxes() const {
    std::vector<Rect> out;
    for (const auto& r : from_set(to_set(doubled_)))
        out.push_back({r.x0 / 2, r.y0 / 2, (r.x1 + 1) / 2, (r.y1 + 1) / 2});
    return out;
}

std::vector<double> Region::polygon_areas_nm2() const {
    std::vector<Poly> polys;
    to_set(doubled_).get(polys);
    std::vector<double> out;
    for (const auto& p : polys) out.push_back(static_cast<double>(gtl::area(p)) / 4.0);
    return out;
}

std::vector<Rect> Region::polygon_bounds() const {
    std::vector<Poly> polys;
    to_set(doubled_).get(polys);
    std::vector<Rect> out;
    for (const auto& p : polys) {
        Box b;
        gtl::extents(b, p);
        out.push_back({gtl::xl(b) / 2, gtl::yl(b) / 2, (gtl::xh(b) + 1) / 2, (gtl::yh(b) + 1) / 2});
    }
    return out;
}

std::vector<std::vector<Rect>> Region::polygon_boxes() const {
    std::vector<Poly> polys;
    to_set(doubled_).get(polys);
    std::vector<std::vector<Rect>> out;
    for (const auto& p : polys) {
        Set one;
        one.insert(p);
        std::vector<Rect> boxes;
        for (const auto& r : from_set(one)) boxes.push_back({r.x0 / 2, r.y0 / 2, (r.x1 + 1) / 2, (r.y1 + 1) / 2});
        out.push_back(boxes);
    }
    return out;
}

}

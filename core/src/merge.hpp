#pragma once

#include <vector>

#include "geometry.hpp"

namespace baud {

// Region holds rectangles merged by Boost.Polygon. Coordinates are doubled
// inside, so that half a rule value is a whole unit and a width or space of
// exactly the rule survives the sizing steps.
class Region {
public:
    Region() = default;
    explicit Region(const std::vector<Rect>& rects);

    void add(const Rect& r);
    bool empty() const;
    Region operator-(const Region& other) const;
    Region operator&(const Region& other) const;
    Region operator|(const Region& other) const;

    // parts narrower than width, by a square of that side
    Region narrower_than(Coord width) const;
    // gaps and notches narrower than space
    Region gaps_narrower_than(Coord space) const;
    Region grown(Coord dx, Coord dy) const;
    bool covers(const Rect& r) const;

    std::vector<Rect> boxes() const;
    std::vector<double> polygon_areas_nm2() const;
    std::vector<Rect> polygon_bounds() const;
    std::vector<std::vector<Rect>> polygon_boxes() const;

private:
    std::vector<Rect> doubled_;
};

}

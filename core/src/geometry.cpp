#include "geometry.hpp"

#include <cstdio>

namespace baud {

std::string um(Coord nm) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.3f", nm / 1000.0);
    return buffer;
}

Rect centred(Coord cx, Coord cy, Coord w, Coord h) {
    return {cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h};
}

std::vector<Rect> Cell::rects(const std::string& layer, const std::string& purpose) const {
    std::vector<Rect> out;
    for (const auto& s : shapes)
        if (s.layer == layer && s.purpose == purpose) out.push_back(s.box);
    return out;
}

void Cell::place(const Cell& other, Coord dx, Coord dy) {
    for (auto s : other.shapes) {
        s.box = s.box.moved(dx, dy);
        shapes.push_back(s);
    }
    for (auto l : other.labels) {
        l.x += dx;
        l.y += dy;
        labels.push_back(l);
    }
    for (const auto& d : other.devices) devices.push_back(d);
    for (const auto& [net, area] : other.diffusion_um2) diffusion_um2[net] += area;
}

}

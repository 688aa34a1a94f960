#pragma once

#include <algorithm>
#include <map>
#include <string>
#include <vector>

#include "tech.hpp"

namespace baud {

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    Coord area_nm2() const { return width() * height(); }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    Rect grown(Coord dx, Coord dy) const { return {x0 - dx, y0 - dy, x1 + dx, y1 + dy}; }
    Rect moved(Coord dx, Coord dy) const { return {x0 + dx, y0 + dy, x1 + dx, y1 + dy}; }
    bool overlaps(const Rect& o) const { return x0 < o.x1 && o.x0 < x1 && y0 < o.y1 && o.y0 < y1; }
    bool contains(const Rect& o) const { return x0 <= o.x0 && y0 <= o.y0 && o.x1 <= x1 && o.y1 <= y1; }
    bool operator==(const Rect& o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
};

Rect centred(Coord cx, Coord cy, Coord w, Coord h);

// nm as um with three decimals, for messages
std::string um(Coord nm);

struct Shape {
    std::string layer;
    std::string purpose = "drawing";
    Rect box;
    std::string net;
};

struct Label {
    std::string layer;
    std::string purpose;
    Coord x = 0, y = 0;
    std::string text;
};

enum class Direction { input, output, inout };

struct Pin {
    std::string net;
    Direction direction = Direction::input;
    bool supply = false;
};

// A drawn device, kept for antenna areas and the finger report.
struct Device {
    std::string name;
    std::string kind;
    std::string gate, source, drain;
    Coord w = 0, l = 0;
};

struct Cell {
    std::string name;
    Coord width = 0, height = 0;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<Pin> pins;
    std::vector<Device> devices;
    std::map<std::string, double> diffusion_um2;
    std::vector<std::string> notes;
    // the smallest nf that draws this form again, recorded in the LEF
    int drawn_nf = 1;

    void add(const std::string& layer, const Rect& box, const std::string& net = "") { shapes.push_back({layer, "drawing", box, net}); }
    void add(const std::string& layer, const std::string& purpose, const Rect& box, const std::string& net = "") { shapes.push_back({layer, purpose, box, net}); }
    std::vector<Rect> rects(const std::string& layer, const std::string& purpose = "drawing") const;
    void place(const Cell& other, Coord dx, Coord dy);
};

}

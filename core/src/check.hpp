#pragma once

#include <string>
#include <vector>

#include "geometry.hpp"

namespace baud {

struct Violation {
    std::string rule;
    std::string message;
    Rect where;
};

// The engine's own spacing check. It guards the generators and does not
// replace the kit's DRC deck.
std::vector<Violation> check_cell(const Cell& cell, const Tech& t);
std::string describe(const std::vector<Violation>& violations);

}

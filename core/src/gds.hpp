#pragma once

#include <string>

#include "geometry.hpp"

namespace baud {

void write_gds(const Cell& cell, const Tech& t, const std::string& path);

}

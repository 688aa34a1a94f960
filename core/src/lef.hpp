#pragma once

#include <string>

#include "geometry.hpp"

namespace baud {

std::string lef_macro(const Cell& cell, const std::string& command);
struct Slice;
void write_site_lef(const Slice& slice, const std::string& command, const std::string& path);
void write_lef(const Cell& cell, const std::string& command, const std::string& path);

}

#pragma once

#include <functional>
#include <map>
#include <string>

#include "geometry.hpp"

namespace baud {

using Generator = std::function<Cell(const Tech&, int nf)>;

std::map<std::string, Generator>& cell_registry();

struct Register {
    Register(const std::string& name, Generator generator) { cell_registry()[name] = std::move(generator); }
};

Cell generate(const std::string& name, int nf, const Tech& t);

}

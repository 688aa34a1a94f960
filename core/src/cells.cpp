#include "cells.hpp"

#include "check.hpp"
#include "primitives.hpp"

namespace baud {

std::map<std::string, Generator>& cell_registry() {
    static std::map<std::string, Generator> registry;
    return registry;
}

Cell generate(const std::string& name, int nf, const Tech& t) {
    auto& registry = cell_registry();
    auto it = registry.find(name);
    if (it == registry.end()) throw ParameterError("cell " + name + " is not in the library");
    if (nf < 1) throw ParameterError("nf = " + std::to_string(nf) + " must be at least 1");
    return it->second(t, nf);
}

}

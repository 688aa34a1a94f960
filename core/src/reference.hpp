#pragma once

#include <string>
#include <vector>

#include "primitives.hpp"

namespace baud {

class ReferenceError : public ParameterError {
public:
    using ParameterError::ParameterError;
};

// cells/NAME/NAME.cdl or NAME.toml as built into the library, kind "cdl" or "toml"
const std::string* cell_text(const std::string& cell, const std::string& kind);

struct ReferenceDevice {
    std::string name;
    std::string kind;
    std::string gate, source, drain;
    Coord w = 0, l = 0;
    int fingers = 1;
    int base = 1;
};

// a signal pin of the description, which lists no supply because the rails are the supplies' pins
struct ReferencePin {
    std::string name;
    Direction direction = Direction::input;
};

struct Reference {
    std::string cell;
    std::vector<std::string> ports;
    std::vector<ReferencePin> pins;
    std::vector<ReferenceDevice> devices;

    const ReferenceDevice* find(const std::string& name) const;
    const ReferencePin* pin(const std::string& name) const;
};

bool is_supply(const std::string& net);

// The CDL gives the ports and the devices with their fingers split, the
// description the pins with their directions and the base counts. The pins are
// the ports less VDD and VSS, which every CDL must hold.
Reference parse_reference(const std::string& cell, const std::string& cdl_text, const std::string& description_text);
const Reference& reference(const std::string& cell);

struct DeclaredDevice {
    std::string where;
    std::string kind;
    std::string gate, left, right;
};

// the reference device of each declared device, in declaration order
std::vector<const ReferenceDevice*> match_declaration(const Reference& reference, const std::vector<DeclaredDevice>& declared);

// A maximum matching by augmenting paths. candidates[i] lists the right-hand
// items that left-hand item i may take; the result holds each left-hand
// item's right-hand item, or -1.
std::vector<int> maximum_matching(const std::vector<std::vector<int>>& candidates, int right_count);

}

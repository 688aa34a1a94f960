#pragma once

#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>

namespace baud {

using Coord = std::int64_t;

struct LayerNumber {
    int layer = 0;
    int datatype = 0;
};

class TechError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Rule values come from the kit's tech JSON in um and are held in nm.
class Tech {
public:
    static Tech load();
    static Tech load(const std::string& pdk_root);
    static Tech from_files(const std::string& rules_json, const std::string& layer_properties);

    // a rule value that must be positive, in nm
    Coord rule(const std::string& name) const;
    // an enclosure, which may be zero
    Coord enclosure(const std::string& name) const;
    // a positive rule value as the kit gives it, in um or um2
    double value(const std::string& name) const;
    LayerNumber layer(const std::string& name, const std::string& purpose = "drawing") const;
    Coord grid() const { return grid_; }
    Coord snap_up(Coord value) const;
    // the shortest length on the grid that gives a shape of this width the area rule
    Coord length_for_area(const std::string& area_rule, Coord width) const;
    bool on_grid(Coord value) const { return value % grid_ == 0; }

    std::string rules_path;
    std::string layers_path;

private:
    double number(const std::string& name) const;

    std::map<std::string, double> values_;
    std::map<std::string, std::string> texts_;
    std::map<std::string, LayerNumber> layers_;
    Coord grid_ = 5;
};

const Tech& tech();

}

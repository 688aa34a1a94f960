#include "tech.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <memory>
#include <regex>
#include <sstream>

#include <nlohmann/json.hpp>

namespace baud {

namespace {

std::string read_file(const std::string& path) {
    std::error_code ignored;
    if (std::filesystem::is_directory(path, ignored)) throw TechError("kit file " + path + " is a folder, not a file");
    std::ifstream in(path);
    if (!in) throw TechError("cannot read kit file " + path);
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

std::string format_number(double v) {
    std::ostringstream s;
    s << v;
    return s.str();
}

}

Tech Tech::load() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw TechError("PDK_ROOT is not set");
    return load(root);
}

Tech Tech::load(const std::string& pdk_root) {
    const std::string kit = pdk_root + "/ihp-sg13g2/libs.tech/klayout";
    return from_files(kit + "/python/sg13g2_pycell_lib/sg13g2_tech.json", kit + "/tech/sg13g2.lyp");
}

Tech Tech::from_files(const std::string& rules_json, const std::string& layer_properties) {
    Tech t;
    t.rules_path = rules_json;
    t.layers_path = layer_properties;

    nlohmann::json doc;
    try {
        doc = nlohmann::json::parse(read_file(rules_json));
    } catch (const nlohmann::json::exception& e) {
        throw TechError("cannot parse kit file " + rules_json + ": " + e.what());
    }
    if (!doc.contains("techParams") || !doc["techParams"].is_object())
        throw TechError("key techParams missing in " + rules_json);
    for (auto& [key, item] : doc["techParams"].items())
        if (item.is_number()) t.values_[key] = item.get<double>();
        else t.texts_[key] = item.dump();

    // layer properties pair each <name>LAYER.purpose</name> with <source>L/D</source>
    const std::string xml = read_file(layer_properties);
    const std::regex entry(R"(<name>([^<]+)</name>\s*<source>(\d+)/(\d+)(@\d+)?</source>)");
    for (auto it = std::sregex_iterator(xml.begin(), xml.end(), entry); it != std::sregex_iterator(); ++it)
        t.layers_[(*it)[1]] = LayerNumber{std::stoi((*it)[2]), std::stoi((*it)[3])};
    if (t.layers_.empty()) throw TechError("no layers found in kit file " + layer_properties);

    t.grid_ = t.rule("grid");
    return t;
}

double Tech::number(const std::string& name) const {
    auto text = texts_.find(name);
    if (text != texts_.end()) throw TechError("rule " + name + " in " + rules_path + " is not a number: " + text->second);
    auto it = values_.find(name);
    if (it == values_.end()) throw TechError("rule " + name + " missing in " + rules_path);
    return it->second;
}

double Tech::value(const std::string& name) const {
    const double v = number(name);
    if (!(v > 0)) throw TechError("rule " + name + " = " + format_number(v) + " in " + rules_path + " is not a positive number");
    return v;
}

Coord Tech::rule(const std::string& name) const {
    const Coord nm = static_cast<Coord>(std::llround(value(name) * 1000.0));
    if (nm <= 0) throw TechError("rule " + name + " in " + rules_path + " is below 1 nm");
    return nm;
}

Coord Tech::enclosure(const std::string& name) const {
    const double v = number(name);
    if (v < 0) throw TechError("rule " + name + " = " + format_number(v) + " in " + rules_path + " is negative");
    return static_cast<Coord>(std::llround(v * 1000.0));
}

LayerNumber Tech::layer(const std::string& name, const std::string& purpose) const {
    auto it = layers_.find(name + "." + purpose);
    if (it == layers_.end()) throw TechError("layer " + name + "." + purpose + " missing in " + layers_path);
    return it->second;
}

Coord Tech::snap_up(Coord value) const {
    Coord r = value % grid_;
    if (r == 0) return value;
    return value >= 0 ? value + grid_ - r : value - r;
}

Coord Tech::length_for_area(const std::string& area_rule, Coord width) const {
    if (width <= 0) throw std::invalid_argument("length_for_area: width " + std::to_string(width) + " nm is not positive");
    const Coord area = static_cast<Coord>(std::llround(value(area_rule) * 1e6));
    return snap_up((area + width - 1) / width);
}

const Tech& tech() {
    static std::unique_ptr<Tech> instance;
    if (!instance) instance = std::make_unique<Tech>(Tech::load());
    return *instance;
}

}

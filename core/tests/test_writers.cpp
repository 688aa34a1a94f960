#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdint>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

#include "cells.hpp"
#include "gds.hpp"
#include "lef.hpp"
#include "merge.hpp"

using baud::Cell;
using baud::Coord;
using baud::Rect;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace fs = std::filesystem;

namespace {

const baud::Tech& kit() { return baud::tech(); }

struct LefPin {
    std::string direction;
    std::string use;
    std::vector<std::pair<std::string, Rect>> ports;
};

struct LefMacro {
    std::vector<std::string> lines;
    std::map<std::string, LefPin> pins;
    std::vector<std::pair<std::string, Rect>> obstructions;

    bool has_line(const std::string& line) const {
        for (const auto& l : lines)
            if (l == line) return true;
        return false;
    }
};

Coord nm(const std::string& um) { return static_cast<Coord>(std::llround(std::stod(um) * 1000.0)); }

std::string trimmed(const std::string& line) {
    const auto first = line.find_first_not_of(' ');
    if (first == std::string::npos) return "";
    return line.substr(first, line.find_last_not_of(' ') - first + 1);
}

// enough of LEF to read back what lef_macro writes
LefMacro parse_lef(const std::string& text) {
    LefMacro macro;
    std::istringstream in(text);
    std::string line;
    std::string pin;
    std::string layer;
    bool in_obs = false;
    while (std::getline(in, line)) {
        line = trimmed(line);
        macro.lines.push_back(line);
        std::istringstream words(line);
        std::vector<std::string> w{std::istream_iterator<std::string>(words), std::istream_iterator<std::string>()};
        if (w.empty()) continue;

        if (w[0] == "PIN" && w.size() == 2) {
            pin = w[1];
            macro.pins[pin];
        } else if (w[0] == "OBS") {
            in_obs = true;
        } else if (w[0] == "END" && w.size() == 2 && w[1] == pin) {
            pin.clear();
        } else if (w[0] == "END" && w.size() == 1 && in_obs) {
            in_obs = false;
        } else if (w[0] == "LAYER") {
            layer = w.at(1);
        } else if (w[0] == "RECT") {
            REQUIRE(w.size() == 6);
            const Rect r{nm(w[1]), nm(w[2]), nm(w[3]), nm(w[4])};
            if (in_obs) macro.obstructions.push_back({layer, r});
            else if (!pin.empty()) macro.pins[pin].ports.push_back({layer, r});
        } else if (!pin.empty() && w[0] == "DIRECTION") {
            macro.pins[pin].direction = w.at(1);
        } else if (!pin.empty() && w[0] == "USE") {
            macro.pins[pin].use = w.at(1);
        }
    }
    return macro;
}

// the lines of one PIN block, from PIN to its END
std::string pin_text(const std::string& lef, const std::string& pin) {
    const auto from = lef.find("\n  PIN " + pin + "\n");
    REQUIRE(from != std::string::npos);
    const std::string end = "\n  END " + pin + "\n";
    const auto to = lef.find(end, from);
    REQUIRE(to != std::string::npos);
    return lef.substr(from, to + end.size() - from);
}

baud::Region metal(const Cell& cell, const std::string& layer, const std::optional<std::string>& net = std::nullopt) {
    baud::Region out;
    for (const auto& s : cell.shapes)
        if (s.layer == layer && s.purpose == "drawing" && (!net || s.net == *net)) out.add(s.box);
    return out;
}

const Cell& inverter() {
    static const Cell cell = baud::generate("INV_X1", 1, kit());
    return cell;
}

std::vector<std::uint8_t> read_bytes(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    REQUIRE(in.good());
    return {std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()};
}

struct Record {
    std::uint8_t type;
    std::vector<std::uint8_t> payload;
};

// split a GDSII stream into its records, failing on a length that runs past the end
std::vector<Record> records(const std::vector<std::uint8_t>& bytes) {
    std::vector<Record> out;
    std::size_t at = 0;
    while (at < bytes.size()) {
        REQUIRE(at + 4 <= bytes.size());
        const std::size_t length = (static_cast<std::size_t>(bytes[at]) << 8) | bytes[at + 1];
        REQUIRE(length >= 4);
        REQUIRE(at + length <= bytes.size());
        out.push_back({bytes[at + 2], {bytes.begin() + static_cast<long>(at) + 4, bytes.begin() + static_cast<long>(at + length)}});
        at += length;
    }
    return out;
}

fs::path scratch_file(const std::string& name) {
    return fs::temp_directory_path() / ("baud_writers_" + std::to_string(::getpid()) + "_" + name);
}

}

TEST_CASE("the LEF of INV_X1 gives the macro's size, site and symmetry", "[writers]") {
    const Cell& cell = inverter();
    const LefMacro lef = parse_lef(baud::lef_macro(cell, "baudgen cell INV_X1 --nf 1"));

    CHECK(lef.lines.front() == "# generated by baudgen cell INV_X1 --nf 1");
    CHECK(lef.has_line("MACRO INV_X1"));
    CHECK(lef.has_line("CLASS CORE ;"));
    CHECK(lef.has_line("SIZE 1.44 BY 3.78 ;"));
    CHECK(lef.has_line("SITE CoreSite ;"));
    CHECK(lef.has_line("SYMMETRY X Y ;"));
    CHECK(lef.has_line("END INV_X1"));
    CHECK(lef.lines.back() == "END LIBRARY");
}

TEST_CASE("the LEF of every cell lists each pin on its own net's metal", "[writers]") {
    auto& registry = baud::cell_registry();
    REQUIRE(registry.count("INV_X1") == 1);
    for (const auto& [name, generator] : registry) {
        INFO(name);
        const Cell cell = baud::generate(name, 1, kit());
        const LefMacro lef = parse_lef(baud::lef_macro(cell, "baudgen cell " + name + " --nf 1"));

        std::set<std::string> cell_pins, lef_pins;
        for (const auto& p : cell.pins) cell_pins.insert(p.net);
        for (const auto& [pin, data] : lef.pins) lef_pins.insert(pin);
        CHECK(lef_pins == cell_pins);

        for (const auto& p : cell.pins) {
            INFO("pin " << p.net);
            const LefPin& port = lef.pins.at(p.net);
            REQUIRE_FALSE(port.ports.empty());
            const std::string layer = p.supply ? "Metal1" : "Metal2";
            baud::Region own = metal(cell, layer, p.net);
            baud::Region others = metal(cell, layer) - own;
            for (const auto& [port_layer, box] : port.ports) {
                CHECK(port_layer == layer);
                CHECK(own.covers(box));
                CHECK((baud::Region({box}) & others).empty());
            }
            if (p.supply) {
                CHECK(port.use == (p.net == "VSS" ? "GROUND" : "POWER"));
                CHECK(port.direction == "INOUT");
            } else {
                CHECK(port.use == "SIGNAL");
                CHECK(port.direction == (p.direction == baud::Direction::input ? "INPUT" : "OUTPUT"));
            }
        }
    }
}

TEST_CASE("the supply pins of INV_X1 are the Metal1 rails", "[writers]") {
    const Cell& cell = inverter();
    const LefMacro lef = parse_lef(baud::lef_macro(cell, "test"));

    for (const auto& [net, centre] : {std::pair<std::string, Coord>{"VSS", 0}, {"VDD", cell.height}}) {
        INFO(net);
        const auto& ports = lef.pins.at(net).ports;
        REQUIRE(ports.size() == 1);
        const Rect& rail = ports.front().second;
        CHECK(ports.front().first == "Metal1");
        CHECK(rail.x0 == 0);
        CHECK(rail.x1 == cell.width);
        CHECK(rail.y0 + rail.y1 == 2 * centre);
    }
}

TEST_CASE("the obstructions and pins of INV_X1 cover all its metal", "[writers]") {
    const Cell& cell = inverter();
    const LefMacro lef = parse_lef(baud::lef_macro(cell, "test"));

    for (const std::string layer : {"Metal1", "Metal2"}) {
        INFO(layer);
        baud::Region drawn = metal(cell, layer);
        baud::Region listed;
        for (const auto& [obs_layer, box] : lef.obstructions)
            if (obs_layer == layer) {
                CHECK(drawn.covers(box));
                listed.add(box);
            }
        for (const auto& [pin, data] : lef.pins)
            for (const auto& [port_layer, box] : data.ports)
                if (port_layer == layer) listed.add(box);
        CHECK((drawn - listed).empty());
    }
}

TEST_CASE("the antenna areas of INV_X1 match the hand values", "[writers]") {
    const std::string text = baud::lef_macro(inverter(), "test");

    // A drives the gates of MN0 and MP0, (0.74 + 1.12) x 0.13 = 0.2418 um2
    const std::string a = pin_text(text, "A");
    CHECK_THAT(a, ContainsSubstring("\n    ANTENNAGATEAREA 0.2418 ;\n"));

    // Y is the drain of one finger in each row, which reaches Cnt.c + Cnt.a + Cnt.f
    // = 0.34 um past its gate, so 0.34 x (0.74 + 1.12) = 0.6324 um2
    const std::string y = pin_text(text, "Y");
    CHECK_THAT(y, ContainsSubstring("\n    ANTENNADIFFAREA 0.6324 ;\n"));

    // each area belongs to one direction only
    CHECK_THAT(a, !ContainsSubstring("ANTENNADIFFAREA"));
    CHECK_THAT(y, !ContainsSubstring("ANTENNAGATEAREA"));
}

TEST_CASE("write_gds writes whole records from HEADER to ENDLIB", "[writers]") {
    const Cell& cell = inverter();
    const fs::path path = scratch_file("INV_X1.gds");
    baud::write_gds(cell, kit(), path.string());
    const auto bytes = read_bytes(path);
    fs::remove(path);

    constexpr std::uint8_t header = 0x00, endlib = 0x04, strname = 0x06, boundary = 0x08, text = 0x0c;
    REQUIRE(bytes.size() >= 8);
    CHECK(bytes[2] == header);
    CHECK(bytes[3] == 0x02);
    const std::vector<std::uint8_t> tail(bytes.end() - 4, bytes.end());
    CHECK(tail == std::vector<std::uint8_t>{0x00, 0x04, endlib, 0x00});

    const auto all = records(bytes);
    REQUIRE(all.size() > 2);
    CHECK(all.front().type == header);
    CHECK(all.back().type == endlib);

    std::size_t boxes = 0, labels = 0;
    std::string name;
    for (const auto& r : all) {
        if (r.type == boundary) ++boxes;
        if (r.type == text) ++labels;
        if (r.type == strname) name.assign(r.payload.begin(), r.payload.end());
    }
    std::size_t drawn = 0;
    for (const auto& s : cell.shapes)
        if (!s.box.empty()) ++drawn;
    CHECK(boxes == drawn);
    CHECK(labels == cell.labels.size());
    CHECK(name == "INV_X1");
}

TEST_CASE("the writers name a path they cannot write", "[writers]") {
    const std::string gds = "/nonexistent/INV_X1.gds";
    const std::string lef = "/nonexistent/INV_X1.lef";
    REQUIRE_THROWS_MATCHES(baud::write_gds(inverter(), kit(), gds), std::runtime_error, MessageMatches(ContainsSubstring(gds)));
    REQUIRE_THROWS_MATCHES(baud::write_lef(inverter(), "test", lef), std::runtime_error, MessageMatches(ContainsSubstring(lef)));
}

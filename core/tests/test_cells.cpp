#include <catch2/catch_test_macros.hpp>
#include <catch2/generators/catch_generators.hpp>
#include <catch2/generators/catch_generators_range.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <filesystem>
#include <string>
#include <vector>

#include "cells.hpp"
#include "check.hpp"
#include "primitives.hpp"
#include "slice.hpp"

using baud::Cell;
using baud::Coord;
using baud::ParameterError;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace fs = std::filesystem;

namespace {

// the kit's CoreSite, 0.48 um by 3.78 um
constexpr Coord site_width = 480;
constexpr Coord site_height = 3780;

const baud::Tech& kit() { return baud::tech(); }

std::vector<std::string> registered() {
    std::vector<std::string> names;
    for (const auto& [name, generator] : baud::cell_registry()) names.push_back(name);
    return names;
}

bool any_note(const Cell& cell, const std::string& text) {
    for (const auto& note : cell.notes)
        if (note.find(text) != std::string::npos) return true;
    return false;
}

}

TEST_CASE("the library registers the generator of every folder in cells/", "[cells]") {
    std::vector<std::string> folders;
    for (const auto& entry : fs::directory_iterator(BAUD_CELLS_DIR))
        if (entry.is_directory() && fs::exists(entry.path() / (entry.path().filename().string() + ".cpp")))
            folders.push_back(entry.path().filename().string());
    std::sort(folders.begin(), folders.end());

    REQUIRE_FALSE(folders.empty());
    CHECK(registered() == folders);
}

void check_built(const std::string& name, int nf) {
    INFO(name << " at nf = " << nf);

    Cell cell;
    REQUIRE_NOTHROW(cell = baud::generate(name, nf, kit()));
    auto violations = baud::check_cell(cell, kit());
    INFO(baud::describe(violations));
    CHECK(violations.empty());
    CHECK(cell.name == name);
    CHECK(cell.width > 0);
    CHECK(cell.width % site_width == 0);
    CHECK(cell.height == site_height);
    CHECK_FALSE(cell.notes.empty());
}

TEST_CASE("every cell at nf = 1, 2 and 4 passes the own check on whole sites", "[cells]") {
    const std::string name = GENERATE(from_range(registered()));
    const int nf = GENERATE(1, 2, 4);
    check_built(name, nf);
}

TEST_CASE("INV_X1 at nf = 1 takes the area of the kit's sg13g2_inv_1", "[cells]") {
    const Cell cell = baud::generate("INV_X1", 1, kit());
    CHECK(cell.width == 3 * site_width);

    // sg13g2_inv_1 is 1.44 um by 3.78 um, 5.4432 um2
    CHECK(cell.width * cell.height == 5443200);
}

TEST_CASE("INV_X1 reports the finger count each device took", "[cells]") {
    auto fingers = [](const Cell& cell, const std::string& kind) {
        std::vector<Coord> widths;
        for (const auto& d : cell.devices)
            if (d.kind == kind) widths.push_back(d.w);
        return widths;
    };

    SECTION("nf = 3 falls back to 2 fingers") {
        const Cell cell = baud::generate("INV_X1", 3, kit());
        CHECK(fingers(cell, "sg13_lv_nmos") == std::vector<Coord>{370, 370});
        CHECK(fingers(cell, "sg13_lv_pmos") == std::vector<Coord>{560, 560});
        CHECK(any_note(cell, "fell back"));
        CHECK(baud::check_cell(cell, kit()).empty());
    }
    SECTION("nf = 4 takes 4 fingers without falling back") {
        const Cell cell = baud::generate("INV_X1", 4, kit());
        CHECK(fingers(cell, "sg13_lv_nmos") == std::vector<Coord>(4, 185));
        CHECK(fingers(cell, "sg13_lv_pmos") == std::vector<Coord>(4, 280));
        CHECK_FALSE(any_note(cell, "fell back"));
    }
    SECTION("nf = 7, 8 and 16 fall back to the 4 fingers legal for both devices") {
        // 1.12 um in 7 fingers of 0.16 um is legal alone, but 0.74 um is not, so both take 4
        const int nf = GENERATE(7, 8, 16);
        const Cell cell = baud::generate("INV_X1", nf, kit());
        CHECK(fingers(cell, "sg13_lv_nmos") == std::vector<Coord>(4, 185));
        CHECK(fingers(cell, "sg13_lv_pmos") == std::vector<Coord>(4, 280));
        CHECK(cell.drawn_nf == 4);
        CHECK(any_note(cell, "fell back"));
        CHECK(baud::check_cell(cell, kit()).empty());
    }
}

TEST_CASE("INV_X1 keeps the total width of each device at every finger count", "[cells]") {
    const int nf = GENERATE(1, 2, 3, 4);
    CAPTURE(nf);
    const Cell cell = baud::generate("INV_X1", nf, kit());
    Coord nmos = 0, pmos = 0;
    for (const auto& d : cell.devices) {
        CHECK(d.gate == "A");
        CHECK(d.l == kit().rule("Gat_a"));
        if (d.kind == "sg13_lv_nmos") nmos += d.w;
        if (d.kind == "sg13_lv_pmos") pmos += d.w;
    }
    CHECK(nmos == 740);
    CHECK(pmos == 1120);
}

TEST_CASE("generate refuses an unknown cell and nf below one", "[cells]") {
    REQUIRE_THROWS_MATCHES(baud::generate("NOCELL_X1", 1, kit()), ParameterError, MessageMatches(ContainsSubstring("NOCELL_X1")));
    REQUIRE_THROWS_MATCHES(baud::generate("INV_X1", 0, kit()), ParameterError, MessageMatches(ContainsSubstring("nf = 0")));
    REQUIRE_THROWS_MATCHES(baud::generate("INV_X1", -1, kit()), ParameterError, MessageMatches(ContainsSubstring("nf = -1")));
}

TEST_CASE("a pin whose Via1 sits near a rail slides clear of the keep-out with its Via1 enclosed", "[cells]") {
    const baud::Slice s = baud::Slice::make(kit());
    auto pin_at = [&](Coord y) {
        Cell cell = baud::start_cell("probe", 3, kit(), s);
        baud::via_pin(cell, kit(), s, "A", baud::Direction::input, s.track(1), y);
        return cell.rects("Metal2").at(0);
    };

    CHECK(pin_at(680).y0 == 360);
    CHECK(pin_at(680).y1 == 1080);
    CHECK(pin_at(site_height - 680).y0 == site_height - 1080);
    CHECK(pin_at(site_height - 680).y1 == site_height - 360);
    CHECK(pin_at(s.band_centre).y0 == s.band_centre - 360);

    // the Via1 at 0.505 um keeps its 0.05 um endcap on a pin that starts at 0.36 um, one grid step lower does not
    CHECK(pin_at(505).y0 == 360);
    CHECK_THROWS_MATCHES(pin_at(500), ParameterError,
                         MessageMatches(ContainsSubstring("pin A: its Via1 at y = 0.500 um leaves no room for its Metal2 outside the rail keep-out of 0.360 um")));
    CHECK_THROWS_MATCHES(pin_at(site_height - 500), ParameterError, MessageMatches(ContainsSubstring("pin A: its Via1 at y = 3.280 um")));
}

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <sstream>
#include <string>

#include <unistd.h>

#include "tech.hpp"

using baud::Tech;
using baud::TechError;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace fs = std::filesystem;

namespace {

// a fresh folder for the files of one test, removed at the end
class Scratch {
public:
    Scratch() {
        static int count = 0;
        path_ = fs::temp_directory_path() / ("baud_tech_" + std::to_string(::getpid()) + "_" + std::to_string(count++));
        fs::remove_all(path_);
        fs::create_directories(path_);
    }
    ~Scratch() {
        std::error_code ignored;
        fs::remove_all(path_, ignored);
    }

    std::string write(const std::string& name, const std::string& text) const {
        const fs::path file = path_ / name;
        std::ofstream out(file);
        out << text;
        REQUIRE(out.good());
        return file.string();
    }

    std::string missing(const std::string& name) const { return (path_ / name).string(); }

private:
    fs::path path_;
};

// sets or clears PDK_ROOT for one test and puts it back afterwards
class PdkRoot {
public:
    explicit PdkRoot(const char* value) {
        if (const char* old = std::getenv("PDK_ROOT")) saved_ = old;
        if (value) ::setenv("PDK_ROOT", value, 1);
        else ::unsetenv("PDK_ROOT");
    }
    ~PdkRoot() {
        if (saved_) ::setenv("PDK_ROOT", saved_->c_str(), 1);
        else ::unsetenv("PDK_ROOT");
    }

private:
    std::optional<std::string> saved_;
};

std::string read(const std::string& path) {
    std::ifstream in(path);
    REQUIRE(in.good());
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

const std::string& kit_rules() { return baud::tech().rules_path; }
const std::string& kit_layers() { return baud::tech().layers_path; }

}

TEST_CASE("a missing rules file is named", "[tech]") {
    Scratch scratch;
    const std::string rules = scratch.missing("sg13g2_tech.json");
    REQUIRE_THROWS_MATCHES(Tech::from_files(rules, kit_layers()), TechError, MessageMatches(ContainsSubstring(rules)));
}

TEST_CASE("a missing layer properties file is named", "[tech]") {
    Scratch scratch;
    const std::string layers = scratch.missing("sg13g2.lyp");
    REQUIRE_THROWS_MATCHES(Tech::from_files(kit_rules(), layers), TechError, MessageMatches(ContainsSubstring(layers)));
}

TEST_CASE("a garbled rules file is named", "[tech]") {
    Scratch scratch;
    const std::string rules = scratch.write("garbled.json", "{\"techParams\": {\"grid\": 0.005, \"M1_b\": ");
    REQUIRE_THROWS_MATCHES(Tech::from_files(rules, kit_layers()), TechError, MessageMatches(ContainsSubstring(rules)));
}

TEST_CASE("a rules file without techParams is named with the key", "[tech]") {
    Scratch scratch;
    const std::string rules = scratch.write("no_params.json", "{\"params\": {\"grid\": 0.005}}");
    REQUIRE_THROWS_MATCHES(Tech::from_files(rules, kit_layers()), TechError,
                           MessageMatches(ContainsSubstring(rules) && ContainsSubstring("techParams")));

    const std::string listed = scratch.write("listed.json", "{\"techParams\": [0.005]}");
    REQUIRE_THROWS_MATCHES(Tech::from_files(listed, kit_layers()), TechError, MessageMatches(ContainsSubstring("techParams")));
}

TEST_CASE("a missing rule key is named with its file", "[tech]") {
    const Tech& t = baud::tech();
    REQUIRE_THROWS_MATCHES(t.rule("NoSuchRule"), TechError,
                           MessageMatches(ContainsSubstring("NoSuchRule") && ContainsSubstring(t.rules_path)));
    REQUIRE_THROWS_MATCHES(t.value("NoSuchRule"), TechError, MessageMatches(ContainsSubstring("NoSuchRule")));
}

TEST_CASE("a rules file without the grid is refused", "[tech]") {
    Scratch scratch;
    const std::string no_grid = scratch.write("no_grid.json", "{\"techParams\": {\"M1_b\": 0.18}}");
    REQUIRE_THROWS_MATCHES(Tech::from_files(no_grid, kit_layers()), TechError,
                           MessageMatches(ContainsSubstring("grid") && ContainsSubstring(no_grid)));

    const std::string zero_grid = scratch.write("zero_grid.json", "{\"techParams\": {\"grid\": 0}}");
    REQUIRE_THROWS_MATCHES(Tech::from_files(zero_grid, kit_layers()), TechError, MessageMatches(ContainsSubstring("grid")));
}

TEST_CASE("rule values are read in um and held in nm", "[tech]") {
    Scratch scratch;
    const std::string rules = scratch.write("small.json",
                                            "{\"techParams\": {\"grid\": 0.005, \"M1_b\": 0.18, \"Act_d\": 0.122, \"Mn_c\": 0.005, \"name\": \"nokit\"}}");
    const Tech t = Tech::from_files(rules, kit_layers());

    CHECK(t.grid() == 5);
    CHECK(t.rule("M1_b") == 180);
    CHECK(t.rule("Mn_c") == 5);
    CHECK(t.value("Act_d") == 0.122);
    CHECK(t.snap_up(181) == 185);
    CHECK(t.snap_up(180) == 180);
    CHECK(t.snap_up(-181) == -180);

    // only numbers are rules
    REQUIRE_THROWS_MATCHES(t.rule("name"), TechError, MessageMatches(ContainsSubstring("name")));
}

TEST_CASE("a rule given as text is named as not a number", "[tech]") {
    Scratch scratch;
    const std::string rules = scratch.write("text.json", "{\"techParams\": {\"grid\": 0.005, \"Gat_a\": \"0.13\"}}");
    const Tech t = Tech::from_files(rules, kit_layers());
    REQUIRE_THROWS_MATCHES(t.rule("Gat_a"), TechError,
                           MessageMatches(ContainsSubstring("Gat_a") && ContainsSubstring("not a number") && ContainsSubstring(rules)));
    REQUIRE_THROWS_MATCHES(t.enclosure("Gat_a"), TechError, MessageMatches(ContainsSubstring("not a number")));
}

TEST_CASE("a zero or negative rule is refused as not positive", "[tech]") {
    Scratch scratch;
    const std::string rules = scratch.write("bad.json",
        "{\"techParams\": {\"grid\": 0.005, \"Cnt_a\": 0, \"Cnt_b\": 0, \"M1_b\": -0.18, \"M1_d\": -0.09, \"Act_a\": 0.001, \"Act_b\": 0.0004}}");
    const Tech t = Tech::from_files(rules, kit_layers());

    for (const char* key : {"Cnt_a", "Cnt_b", "M1_b"})
        REQUIRE_THROWS_MATCHES(t.rule(key), TechError,
                               MessageMatches(ContainsSubstring(key) && ContainsSubstring("not a positive number") && ContainsSubstring(rules)));
    REQUIRE_THROWS_MATCHES(t.value("M1_d"), TechError, MessageMatches(ContainsSubstring("M1_d") && ContainsSubstring("not a positive number")));
    REQUIRE_THROWS_MATCHES(t.length_for_area("M1_d", 200), TechError, MessageMatches(ContainsSubstring("M1_d")));

    // 1 nm is the least value held, and 0.4 nm rounds to nothing
    CHECK(t.rule("Act_a") == 1);
    REQUIRE_THROWS_MATCHES(t.rule("Act_b"), TechError, MessageMatches(ContainsSubstring("Act_b") && ContainsSubstring("below 1 nm")));
}

TEST_CASE("an enclosure may be zero but not negative", "[tech]") {
    Scratch scratch;
    const std::string rules = scratch.write("enclosure.json", "{\"techParams\": {\"grid\": 0.005, \"M1_c\": 0, \"V1_c\": -0.01, \"Cnt_c\": 0.07}}");
    const Tech t = Tech::from_files(rules, kit_layers());

    CHECK(t.enclosure("M1_c") == 0);
    CHECK(t.enclosure("Cnt_c") == 70);
    REQUIRE_THROWS_MATCHES(t.enclosure("V1_c"), TechError, MessageMatches(ContainsSubstring("V1_c") && ContainsSubstring("negative")));
    REQUIRE_THROWS_MATCHES(t.rule("M1_c"), TechError, MessageMatches(ContainsSubstring("not a positive number")));
}

TEST_CASE("a folder in place of a kit file is named as a folder", "[tech]") {
    Scratch scratch;
    const std::string folder = fs::path(scratch.write("marker", "")).parent_path().string();
    REQUIRE_THROWS_MATCHES(Tech::from_files(folder, kit_layers()), TechError,
                           MessageMatches(ContainsSubstring(folder) && ContainsSubstring("is a folder")));
    REQUIRE_THROWS_MATCHES(Tech::from_files(kit_rules(), folder), TechError,
                           MessageMatches(ContainsSubstring(folder) && ContainsSubstring("is a folder")));
}

TEST_CASE("a layer missing from the layer properties is named with its file", "[tech]") {
    Scratch scratch;
    std::string xml = read(kit_layers());
    const std::string key = "<name>Metal1.drawing</name>";
    const auto at = xml.find(key);
    REQUIRE(at != std::string::npos);
    xml.replace(at, key.size(), "<name>Metal1.unused</name>");
    const std::string layers = scratch.write("without_metal1.lyp", xml);

    const Tech t = Tech::from_files(kit_rules(), layers);
    REQUIRE_THROWS_MATCHES(t.layer("Metal1"), TechError,
                           MessageMatches(ContainsSubstring("Metal1.drawing") && ContainsSubstring(layers)));
    CHECK(t.layer("Metal1", "pin").layer == baud::tech().layer("Metal1", "pin").layer);
}

TEST_CASE("a layer properties file without layers is refused", "[tech]") {
    Scratch scratch;
    const std::string layers = scratch.write("empty.lyp", "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<layer-properties>\n</layer-properties>\n");
    REQUIRE_THROWS_MATCHES(Tech::from_files(kit_rules(), layers), TechError, MessageMatches(ContainsSubstring(layers)));
}

TEST_CASE("Tech::load names PDK_ROOT or the path it was given", "[tech]") {
    SECTION("unset") {
        PdkRoot root(nullptr);
        REQUIRE_THROWS_MATCHES(Tech::load(), TechError, MessageMatches(ContainsSubstring("PDK_ROOT")));
    }
    SECTION("empty") {
        PdkRoot root("");
        REQUIRE_THROWS_MATCHES(Tech::load(), TechError, MessageMatches(ContainsSubstring("PDK_ROOT")));
    }
    SECTION("a folder that does not exist") {
        PdkRoot root("/nonexistent");
        REQUIRE_THROWS_MATCHES(Tech::load(), TechError, MessageMatches(ContainsSubstring("/nonexistent")));
    }
    SECTION("a folder without the kit") {
        Scratch scratch;
        const std::string folder = fs::path(scratch.write("marker", "")).parent_path().string();
        REQUIRE_THROWS_MATCHES(Tech::load(folder), TechError, MessageMatches(ContainsSubstring(folder)));
    }
}

TEST_CASE("layer numbers come from the kit", "[tech]") {
    const Tech& t = baud::tech();

    CHECK(t.layer("Metal1").layer == 8);
    CHECK(t.layer("Metal1").datatype == 0);
    CHECK(t.layer("Metal2", "pin").layer == 10);
    CHECK(t.layer("Metal2", "pin").datatype == 2);
    CHECK(t.layer("prBoundary", "boundary").layer == 189);
    CHECK(t.layer("prBoundary", "boundary").datatype == 4);

    REQUIRE_THROWS_MATCHES(t.layer("Metal1", "nopurpose"), TechError, MessageMatches(ContainsSubstring("Metal1.nopurpose")));
    REQUIRE_THROWS_MATCHES(t.layer("nokit"), TechError, MessageMatches(ContainsSubstring("nokit.drawing")));
}

TEST_CASE("the kit's grid is 5 nm", "[tech]") {
    CHECK(baud::tech().grid() == 5);
}

TEST_CASE("length_for_area gives the shortest grid length that meets the area rule", "[tech]") {
    const baud::Tech& t = baud::tech();

    // Metal2 pin at Mn.a, 0.144 um2 / 0.20 um = 0.72 um, already on the grid
    CHECK(t.length_for_area("Mn_d", t.rule("Mn_a")) == 720);

    // contact column Metal1 at Cnt.a, 0.09 um2 / 0.16 um = 0.5625 um, up to 0.565 um
    CHECK(t.length_for_area("M1_d", t.rule("Cnt_a")) == 565);

    // gate at Gat.a, 0.09 um2 / 0.13 um = 0.6923 um, up to 0.695 um
    CHECK(t.length_for_area("Gat_e", t.rule("Gat_a")) == 695);

    CHECK_THROWS_AS(t.length_for_area("NoSuchRule", t.rule("Mn_a")), baud::TechError);
    CHECK_THROWS_AS(t.length_for_area("M1_d", 0), std::invalid_argument);
    CHECK_THROWS_AS(t.length_for_area("M1_d", -160), std::invalid_argument);
}

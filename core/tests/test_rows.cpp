#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "cells.hpp"
#include "check.hpp"
#include "rows.hpp"

using baud::Cell;
using baud::Channel;
using baud::Direction;
using baud::ParameterError;
using baud::Rows;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

const baud::Tech& kit() { return baud::tech(); }

struct Device {
    std::string name, kind, drain, gate, source;
    double w = 0;
    std::string l = "0.13u";
};

// a reference CDL with every device split into two fingers, and its description
std::string cdl(const std::string& cell, const std::string& ports, const std::vector<Device>& devices) {
    std::string text = ".SUBCKT " + cell + " " + ports + "\n";
    for (const auto& d : devices) {
        const std::string bulk = d.kind == "sg13_lv_nmos" ? "VSS" : "VDD";
        char half[32];
        std::snprintf(half, sizeof half, "%.3fu", d.w / 2);
        text += d.name + "_1 " + d.drain + " " + d.gate + " " + d.source + " " + bulk + " " + d.kind + " w=" + half + " l=" + d.l + "\n";
        text += d.name + "_2 " + d.source + " " + d.gate + " " + d.drain + " " + bulk + " " + d.kind + " w=" + half + " l=" + d.l + "\n";
    }
    return text + ".ENDS\n";
}

using Pins = std::vector<std::pair<std::string, std::string>>;

std::string description(const std::string& cell, const std::vector<Device>& devices, const Pins& pins) {
    std::string text = "name = \"" + cell + "\"\n";
    for (const auto& [name, direction] : pins) text += "\n[[pin]]\nname = \"" + name + "\"\ndirection = \"" + direction + "\"\n";
    for (const auto& d : devices) {
        char w[32];
        std::snprintf(w, sizeof w, "%.3f", d.w);
        text += "\n[[device]]\nnames = [\"" + d.name + "\"]\nkind = \"" + d.kind + "\"\nw_um = " + w + "\nbase_fingers = 1\n";
    }
    return text;
}

const std::vector<Device> inverter{{"MN0", "sg13_lv_nmos", "Y", "A", "VSS", 0.74}, {"MP0", "sg13_lv_pmos", "Y", "A", "VDD", 1.12}};
const Pins inverter_pins{{"A", "input"}, {"Y", "output"}};

Rows inverter_rows(int nf, const std::vector<Device>& devices = inverter) {
    return Rows("ROWS_INV", kit(), nf, cdl("ROWS_INV", "A Y VDD VSS", devices), description("ROWS_INV", devices, inverter_pins));
}

// the gate joins its copies on the line below the NMOS row when the stretch is mirrored
Cell draw_inverter(Rows cell, const std::string& nmos = "VSS A/below/band Y", const std::string& pmos = "VDD A Y") {
    cell.nmos(nmos);
    cell.pmos(pmos);
    cell.channel("Y", Channel::band);
    cell.pin("A", Direction::input);
    cell.pin("Y", Direction::output);
    return cell.draw();
}

void check_clean(const Cell& cell) {
    const auto violations = baud::check_cell(cell, kit());
    INFO(baud::describe(violations));
    CHECK(violations.empty());
}

}

TEST_CASE("an inverter declared in rows draws clean on whole sites", "[rows]") {
    const Cell cell = draw_inverter(inverter_rows(1));
    check_clean(cell);
    CHECK(cell.width % 480 == 0);
    CHECK(cell.devices.size() == 2);
}

TEST_CASE("a declaration missing a device is refused with the device named", "[rows]") {
    CHECK_THROWS_WITH(draw_inverter(inverter_rows(1), "VSS A Y", "- . -"), ContainsSubstring("MP0") && ContainsSubstring("not in the declaration"));
}

TEST_CASE("a device on a wrong net is refused with the device named", "[rows]") {
    CHECK_THROWS_WITH(draw_inverter(inverter_rows(1), "VSS A Q"), ContainsSubstring("MN0") && ContainsSubstring("NMOS row, column 1"));
}

TEST_CASE("a description whose W differs from the reference is refused with the device named", "[rows]") {
    const std::string text = cdl("ROWS_INV", "A Y VDD VSS", inverter);
    std::vector<Device> wrong = inverter;
    wrong[0].w = 0.745;
    CHECK_THROWS_WITH(Rows("ROWS_INV", kit(), 1, text, description("ROWS_INV", wrong, inverter_pins)), ContainsSubstring("MN0"));
    wrong[0].w = 0.735;
    CHECK_THROWS_WITH(Rows("ROWS_INV", kit(), 1, text, description("ROWS_INV", wrong, inverter_pins)), ContainsSubstring("MN0"));
}

TEST_CASE("a net cut by another on its channel is refused with both nets named", "[rows]") {
    const std::vector<Device> chain{{"MN0", "sg13_lv_nmos", "n1", "A", "VSS", 0.42}, {"MP0", "sg13_lv_pmos", "n1", "A", "VDD", 0.42},
                                    {"MN1", "sg13_lv_nmos", "q", "B", "VSS", 0.42},  {"MP1", "sg13_lv_pmos", "q", "B", "VDD", 0.42},
                                    {"MN2", "sg13_lv_nmos", "Y", "n1", "VSS", 0.42}, {"MP2", "sg13_lv_pmos", "Y", "n1", "VDD", 0.42}};
    auto declare = [&](bool crossing) {
        Rows cell("ROWS_CHAIN", kit(), 1, cdl("ROWS_CHAIN", "A B Y q VDD VSS", chain),
                  description("ROWS_CHAIN", chain, {{"A", "input"}, {"B", "input"}, {"Y", "output"}, {"q", "output"}}));
        // with the crossing order the gate of the middle inverter sits on the band between n1's ends
        const std::vector<std::string> order = crossing ? std::vector<std::string>{"A n1", "B q", "n1 Y"} : std::vector<std::string>{"A n1", "n1 Y", "B q"};
        for (const auto& pair : order) {
            const std::string gate = pair.substr(0, pair.find(' ')), out = pair.substr(pair.find(' ') + 1);
            cell.nmos("VSS " + gate + " " + out);
            cell.pmos("VDD " + gate + " " + out);
            cell.diffusion_break();
        }
        for (const char* net : {"n1", "q", "Y"}) cell.channel(net, Channel::band);
        for (const char* net : {"A", "B"}) cell.pin(net, Direction::input);
        for (const char* net : {"Y", "q"}) cell.pin(net, Direction::output);
        return cell.draw();
    };
    check_clean(declare(false));
    CHECK_THROWS_WITH(declare(true), ContainsSubstring("net n1 falls into 2 parts") && ContainsSubstring("cut by q in the band"));
}

TEST_CASE("devices of 0.55 um and 1.0 um sharing a column take one legal count at nf = 4", "[rows]") {
    const std::vector<Device> devices{{"MN0", "sg13_lv_nmos", "Y", "A", "VSS", 0.55}, {"MP0", "sg13_lv_pmos", "Y", "A", "VDD", 1.0}};
    Rows cell = inverter_rows(4, devices);
    cell.nmos("VSS A/below/band Y");
    cell.pmos("VDD A Y");
    const auto groups = cell.groups();
    REQUIRE(groups.size() == 1);
    CHECK(groups[0].fingers == 2);
    CHECK(groups[0].fell_back);

    const Cell drawn = draw_inverter(inverter_rows(4, devices));
    check_clean(drawn);
    REQUIRE(drawn.devices.size() == 4);
    for (const auto& d : drawn.devices) CHECK(d.w == (d.kind == "sg13_lv_nmos" ? 275 : 500));
    CHECK(drawn.drawn_nf == 2);
}

const Pins gate_pins{{"a", "input"}, {"b", "input"}, {"G", "input"}, {"GB", "input"}};

TEST_CASE("a split column of a transmission gate draws clean with its gates on the rail-side channels", "[rows]") {
    const std::vector<Device> gate{{"MN0", "sg13_lv_nmos", "b", "G", "a", 0.42}, {"MP0", "sg13_lv_pmos", "b", "GB", "a", 0.42}};
    Rows cell("ROWS_TG", kit(), 1, cdl("ROWS_TG", "a b G GB VDD VSS", gate), description("ROWS_TG", gate, gate_pins));
    cell.nmos("a G/vss b");
    cell.pmos("a GB/vdd b");
    cell.channel("a", Channel::band);
    cell.channel("b", Channel::band);
    for (const char* net : {"a", "b", "G", "GB"}) cell.pin(net, Direction::input);
    const Cell drawn = cell.draw();
    check_clean(drawn);
    CHECK(drawn.pins.size() == 6);
}

TEST_CASE("a split column's gate with no mark is refused", "[rows]") {
    const std::vector<Device> gate{{"MN0", "sg13_lv_nmos", "b", "G", "a", 0.42}, {"MP0", "sg13_lv_pmos", "b", "GB", "a", 0.42}};
    Rows cell("ROWS_TG", kit(), 1, cdl("ROWS_TG", "a b G GB VDD VSS", gate), description("ROWS_TG", gate, gate_pins));
    cell.nmos("a G b");
    cell.pmos("a GB/vdd b");
    for (const char* net : {"a", "b", "G", "GB"}) cell.pin(net, Direction::input);
    CHECK_THROWS_WITH(cell.draw(), ContainsSubstring("the gate G at column 1") && ContainsSubstring("must say where its poly goes"));
}

TEST_CASE("rows of a stretch with unequal gate counts are refused", "[rows]") {
    Rows cell = inverter_rows(1);
    cell.nmos("VSS A Y A VSS");
    cell.pmos("VDD A Y");
    cell.pin("A", Direction::input);
    cell.pin("Y", Direction::output);
    CHECK_THROWS_WITH(cell.draw(), ContainsSubstring("2 NMOS and 1 PMOS gate columns"));
}

TEST_CASE("DFFR_X1 at nf = 1, 2 and 4 passes the own check and reports the count of each group", "[rows][cells]") {
    for (int nf : {1, 2, 4}) {
        INFO("nf = " << nf);
        const Cell cell = baud::generate("DFFR_X1", nf, kit());
        check_clean(cell);
        int groups = 0;
        for (const auto& note : cell.notes)
            if (note.find("DFFR_X1 group ") == 0) {
                ++groups;
                CHECK_THAT(note, ContainsSubstring("nf 1 (requested " + std::to_string(nf)));
            }
        CHECK(groups == 5);
        CHECK(cell.drawn_nf == 1);
    }
}

TEST_CASE("DFFR_X1 is no larger than the kit's sg13g2_dfrbpq_1", "[rows][cells]") {
    const Cell cell = baud::generate("DFFR_X1", 1, kit());
    // 27 sites of 0.48 um by 3.78 um, 48.9888 um2
    CHECK(cell.width <= 27 * 480);
}

TEST_CASE("devices standing against the rail draw clean and close the rail-side channel", "[rows]") {
    Rows standing = inverter_rows(1);
    standing.nmos("VSS A Y", baud::Stand::rail);
    standing.pmos("VDD A Y", baud::Stand::rail);
    standing.channel("Y", Channel::band);
    standing.pin("A", Direction::input);
    standing.pin("Y", Direction::output);
    check_clean(standing.draw());

    Rows closed = inverter_rows(1);
    closed.nmos("VSS A Y", baud::Stand::rail);
    closed.pmos("VDD A Y");
    closed.channel("Y", Channel::vss);
    closed.channel("Y", Channel::band);
    closed.pin("A", Direction::input);
    closed.pin("Y", Direction::output);
    CHECK_THROWS_WITH(closed.draw(), ContainsSubstring("net Y at NMOS row, column 1 stands against the rail"));
}

TEST_CASE("a mirrored stretch whose inner node then appears twice is refused naming the node", "[rows]") {
    const Pins nand_pins{{"A", "input"}, {"B", "input"}, {"Y", "output"}};
    const std::vector<Device> nand{{"MN0", "sg13_lv_nmos", "x", "A", "VSS", 0.42}, {"MN1", "sg13_lv_nmos", "Y", "B", "x", 0.42},
                                   {"MP0", "sg13_lv_pmos", "Y", "A", "VDD", 0.42}, {"MP1", "sg13_lv_pmos", "Y", "B", "VDD", 0.42}};
    auto declare = [&](int nf) {
        Rows cell("ROWS_NAND", kit(), nf, cdl("ROWS_NAND", "A B Y VDD VSS", nand), description("ROWS_NAND", nand, nand_pins));
        cell.nmos("VSS A/below x B/above Y");
        cell.pmos("VDD A VDD B Y");
        cell.channel("Y", Channel::band);
        cell.pin("A", Direction::input);
        cell.pin("B", Direction::input);
        cell.pin("Y", Direction::output);
        return cell.draw();
    };
    CHECK_THROWS_WITH(declare(1), ContainsSubstring("MP0"));
    auto valid = [&](int nf) {
        Rows cell("ROWS_NAND", kit(), nf, cdl("ROWS_NAND", "A B Y VDD VSS", nand), description("ROWS_NAND", nand, nand_pins));
        cell.nmos("VSS A/vss x B/vdd Y");
        cell.pmos("Y A VDD B Y");
        cell.channel("Y", Channel::band);
        cell.pin("A", Direction::input);
        cell.pin("B", Direction::input);
        cell.pin("Y", Direction::output);
        return cell.draw();
    };
    check_clean(valid(1));
    CHECK_THROWS_WITH(valid(2), ContainsSubstring("net x") && ContainsSubstring("reaches none of its channels"));
}

namespace {

std::string case_text(const std::string& name) {
    const std::string path = std::string(BAUD_CASES_DIR) + "/rows/" + name;
    std::ifstream in(path, std::ios::binary);
    REQUIRE(in);
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

std::string dffr_text(const std::string& kind) {
    const std::string* text = baud::cell_text("DFFR_X1", kind);
    REQUIRE(text != nullptr);
    return *text;
}

// DFFR_X1 with an edited CDL or description, refused when the texts are read
void refused_texts(const std::string& cdl, const std::string& description, const std::string& message) {
    CHECK_THROWS_WITH(Rows("DFFR_X1", kit(), 1, cdl, description), message);
}

// DFFR_X1 with edited texts and no rows, refused by draw() before it reads any row
void refused_drawing(const std::string& cdl, const std::string& description, const std::string& message) {
    Rows cell("DFFR_X1", kit(), 1, cdl, description);
    CHECK_THROWS_WITH(cell.draw(), message);
}

using Declared = std::vector<std::pair<std::string, Direction>>;

const Declared dffr_pins{{"D", Direction::input}, {"CLK", Direction::input}, {"RESET_B", Direction::input}, {"Q", Direction::output}};

// DFFR_X1 with these pins and no rows, and what drawing it throws
std::string pins_refusal(const Declared& pins) {
    Rows cell("DFFR_X1", kit(), 1);
    try {
        for (const auto& [net, direction] : pins) cell.pin(net, direction);
        cell.draw();
    } catch (const ParameterError& e) {
        return e.what();
    }
    return "drawn";
}

Declared redirected(const std::string& net, Direction direction) {
    Declared pins = dffr_pins;
    for (auto& pin : pins)
        if (pin.first == net) pin.second = direction;
    return pins;
}

Declared added(const std::string& net, Direction direction) {
    Declared pins = dffr_pins;
    pins.push_back({net, direction});
    return pins;
}

}

TEST_CASE("DFFR_X1's own pins pass the pin comparison and reach the rows", "[rows][pins]") {
    CHECK(pins_refusal(dffr_pins) == "DFFR_X1: the declaration has no gate columns");
}

TEST_CASE("a pin on an inner net of DFFR_X1 is refused naming the net", "[rows][pins]") {
    CHECK(pins_refusal(added("m", Direction::output)) == "DFFR_X1: pin m is not a port of DFFR_X1.cdl");
}

TEST_CASE("DFFR_X1 without RESET_B's pin is refused naming the port", "[rows][pins]") {
    CHECK(pins_refusal({dffr_pins[0], dffr_pins[1], dffr_pins[3]}) == "DFFR_X1: port RESET_B, an input in DFFR_X1.toml, has no pin");
}

TEST_CASE("a pin of DFFR_X1 declared with the other direction is refused, in both orders", "[rows][pins]") {
    CHECK(pins_refusal(redirected("Q", Direction::input)) == "DFFR_X1: pin Q is declared an input, and DFFR_X1.toml gives an output");
    CHECK(pins_refusal(redirected("D", Direction::output)) == "DFFR_X1: pin D is declared an output, and DFFR_X1.toml gives an input");
    CHECK(pins_refusal(redirected("D", Direction::inout)) == "DFFR_X1: pin D is declared an inout, and DFFR_X1.toml gives an input");
}

TEST_CASE("a pin of DFFR_X1 declared twice is refused as such", "[rows][pins]") {
    CHECK(pins_refusal(added("D", Direction::input)) == "DFFR_X1: pin D is declared twice");
    CHECK(pins_refusal(added("Q", Direction::input)) == "DFFR_X1: pin Q is declared twice");
}

TEST_CASE("a pin on a supply of DFFR_X1 is refused, because the rail is its pin", "[rows][pins]") {
    CHECK(pins_refusal(added("VDD", Direction::inout)) == "DFFR_X1: pin VDD is a supply, whose pin is its rail");
    CHECK(pins_refusal(added("VSS", Direction::input)) == "DFFR_X1: pin VSS is a supply, whose pin is its rail");
}

TEST_CASE("a CDL of DFFR_X1 without the port RESET_B is refused naming it", "[rows][pins]") {
    refused_texts(case_text("DFFR_X1_RESET_B_not_a_port.cdl"), dffr_text("toml"),
                  "DFFR_X1.toml line 14: pin RESET_B is not a port of DFFR_X1.cdl, whose .SUBCKT line (line 1) names D CLK Q VDD VSS");
}

TEST_CASE("a description of DFFR_X1 with RESET_B renamed RN is refused naming both", "[rows][pins]") {
    refused_texts(dffr_text("cdl"), case_text("DFFR_X1_RESET_B_renamed_RN.toml"),
                  "DFFR_X1.toml line 14: pin RN is not a port of DFFR_X1.cdl, whose .SUBCKT line (line 1) names D CLK RESET_B Q VDD VSS");
}

TEST_CASE("a description of DFFR_X1 with MN13 at 0.962 um against 0.96 um in the CDL is refused", "[rows]") {
    refused_texts(dffr_text("cdl"), case_text("DFFR_X1_MN13_w_0962.toml"),
                  "DFFR_X1.toml line 180: MN13 w_um = 0.962 is not the total of its fingers in DFFR_X1.cdl, 0.960 um");
}

TEST_CASE("a NUL byte in DFFR_X1's CDL is refused naming its line", "[rows]") {
    refused_texts(case_text("DFFR_X1_nul_after_ends.cdl"), dffr_text("toml"), "DFFR_X1.cdl line 56: the control byte NUL (0x00) is not text");
    refused_texts(case_text("DFFR_X1_nul_before_device.cdl"), dffr_text("toml"), "DFFR_X1.cdl line 10: the control byte NUL (0x00) is not text");
}

TEST_CASE("an escape byte in DFFR_X1's description is refused naming its line", "[rows]") {
    refused_texts(dffr_text("cdl"), case_text("DFFR_X1_escape.toml"), "DFFR_X1.toml line 3: the control byte ESC (0x1b) is not text");
}

TEST_CASE("a CDL of DFFR_X1 naming MN13 twice without finger numbers is refused as a repeated name", "[rows]") {
    refused_texts(case_text("DFFR_X1_MN13_twice.cdl"), dffr_text("toml"), "DFFR_X1.cdl line 53: MN13 is named twice, first at line 52");
}

TEST_CASE("a CDL of DFFR_X1 at an L other than Gat.a is refused before placement", "[rows]") {
    refused_drawing(case_text("DFFR_X1_l_0150.cdl"), dffr_text("toml"),
                    "DFFR_X1: MN0 has L = 0.150 um, and the rows draw every gate at Gat.a, 0.130 um");
    refused_drawing(case_text("DFFR_X1_l_0120.cdl"), dffr_text("toml"),
                    "DFFR_X1: MN0 has L = 0.120 um, and the rows draw every gate at Gat.a, 0.130 um");
}

TEST_CASE("a device of DFFR_X1 one grid step taller than its row is refused naming the row height", "[rows]") {
    refused_drawing(case_text("DFFR_X1_MN13_w_0965.cdl"), case_text("DFFR_X1_MN13_w_0965.toml"),
                    "DFFR_X1: MN13 of w = 0.965 um is taller than the NMOS row, 0.960 um, in the most fingers it may take, 1 (nf 1 x base 1)");
}

TEST_CASE("a device one grid step taller than its row at the most fingers it may take is refused naming the row height", "[rows]") {
    auto counts = [](double wn, double wp, int nf) {
        Rows cell = inverter_rows(nf, {{"MN0", "sg13_lv_nmos", "Y", "A", "VSS", wn}, {"MP0", "sg13_lv_pmos", "Y", "A", "VDD", wp}});
        cell.nmos("VSS A/below/band Y");
        cell.pmos("VDD A Y");
        return cell.groups();
    };
    CHECK(counts(0.96, 1.24, 1).at(0).fingers == 1);
    CHECK_THROWS_WITH(counts(0.97, 1.24, 1), "ROWS_INV: MN0 of w = 0.970 um is taller than the NMOS row, 0.960 um, in the most fingers it may take, 1 (nf 1 x base 1)");
    CHECK_THROWS_WITH(counts(0.96, 1.25, 1), "ROWS_INV: MP0 of w = 1.250 um is taller than the PMOS row, 1.240 um, in the most fingers it may take, 1 (nf 1 x base 1)");
    CHECK(counts(1.92, 1.24, 2).at(0).fingers == 2);
    CHECK_THROWS_WITH(counts(1.93, 1.24, 2), ContainsSubstring("MN0 of w = 1.930 um is taller than the NMOS row, 0.960 um, in the most fingers it may take, 2 (nf 2 x base 1)"));
}

TEST_CASE("a device whose L is not Gat.a is refused before placement, whether longer or shorter", "[rows]") {
    for (const char* l : {"0.125u", "0.135u"}) {
        std::vector<Device> devices = inverter;
        devices[1].l = l;
        const std::string expected = std::string("ROWS_INV: MP0 has L = ") + (l[3] == '2' ? "0.125" : "0.135") + " um, and the rows draw every gate at Gat.a, 0.130 um";
        CHECK_THROWS_WITH(draw_inverter(inverter_rows(1, devices)), expected);
        CHECK_THROWS_WITH(inverter_rows(1, devices).groups(), expected);
    }
    check_clean(draw_inverter(inverter_rows(1)));
}

TEST_CASE("an inverter whose NMOS needs two fingers draws at nf = 2, and at nf = 1 is refused", "[rows]") {
    const std::vector<Device> devices{{"MN0", "sg13_lv_nmos", "Y", "A", "VSS", 1.92}, {"MP0", "sg13_lv_pmos", "Y", "A", "VDD", 1.24}};
    const Cell drawn = draw_inverter(inverter_rows(2, devices));
    check_clean(drawn);
    CHECK(drawn.drawn_nf == 2);
    CHECK_THROWS_WITH(draw_inverter(inverter_rows(1, devices)), ContainsSubstring("MN0 of w = 1.920 um is taller than the NMOS row"));
}

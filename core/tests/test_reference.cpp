#include <catch2/catch_test_macros.hpp>
#include <catch2/generators/catch_generators.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "reference.hpp"

using Catch::Generators::as;
using baud::DeclaredDevice;
using baud::Reference;
using baud::ReferenceError;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace fs = std::filesystem;

namespace {

const std::string nmos = "sg13_lv_nmos";
const std::string pmos = "sg13_lv_pmos";

std::string file_text(const fs::path& path) {
    std::ifstream in(path);
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

std::string lines(const std::vector<std::string>& body) {
    std::string text;
    for (const auto& line : body) text += line + "\n";
    return text;
}

// one NMOS of two fingers, 0.74 um in all
const std::string one_cdl = lines({
    ".SUBCKT ONE A Y VDD VSS",
    "MN0_1 Y A VSS VSS sg13_lv_nmos w=0.37u l=0.13u",
    "MN0_2 VSS A Y VSS sg13_lv_nmos w=0.37u l=0.13u",
    ".ENDS",
});

std::string device_entry(const std::string& name, const std::string& kind, const std::string& w_um, const std::string& base = "1") {
    return lines({"", "[[device]]", "name = \"" + name + "\"", "kind = \"" + kind + "\"", "w_um = " + w_um, "base_fingers = " + base});
}

// the pins follow the devices, so that a device keeps its line numbers
const std::string one_pins = lines({"", "[[pin]]", "name = \"A\"", "direction = \"input\"", "", "[[pin]]", "name = \"Y\"", "direction = \"output\""});

std::string description(const std::string& devices, const std::string& pins = one_pins) { return "name = \"ONE\"\n" + devices + pins; }

const std::string one_description = description(device_entry("MN0", nmos, "0.74"));

// the line that names the first finger, after the .SUBCKT line
const std::string first_finger = "MN0_1 Y A VSS VSS sg13_lv_nmos w=0.37u l=0.13u";
const std::string second_finger = "MN0_2 VSS A Y VSS sg13_lv_nmos w=0.37u l=0.13u";

Reference accepted(const std::string& cdl, const std::string& toml = one_description) {
    INFO(cdl << "\n" << toml);
    Reference r;
    REQUIRE_NOTHROW(r = baud::parse_reference("ONE", cdl, toml));
    return r;
}

void refused(const std::string& cdl, const std::string& toml, const std::string& message) {
    INFO(cdl << "\n" << toml);
    REQUIRE_THROWS_MATCHES(baud::parse_reference("ONE", cdl, toml), ReferenceError, MessageMatches(ContainsSubstring(message)));
}

void refused_cdl(const std::string& cdl, const std::string& message) { refused(cdl, one_description, message); }

// a row as the builder reads it, net gate net gate ... net, one device a gate
void add_row(std::vector<DeclaredDevice>& declared, const std::string& kind, const std::string& row, int first_column) {
    std::istringstream in(row);
    std::vector<std::string> nets;
    for (std::string net; in >> net;) nets.push_back(net);
    const std::string side = kind == nmos ? "NMOS row" : "PMOS row";
    for (std::size_t i = 1; i + 1 < nets.size(); i += 2)
        declared.push_back({side + ", column " + std::to_string(first_column + static_cast<int>(i / 2)), kind, nets[i], nets[i - 1], nets[i + 1]});
}

std::vector<DeclaredDevice> xor2_declaration(const std::string& aoi_nmos = "VSS n1 Y A x B VSS") {
    std::vector<DeclaredDevice> declared;
    // nor
    add_row(declared, pmos, "VDD A p1 B n1", 1);
    add_row(declared, nmos, "VSS A n1 B VSS", 1);
    // aoi21
    add_row(declared, pmos, "Y n1 p2 A VDD B p2", 3);
    add_row(declared, nmos, aoi_nmos, 3);
    return declared;
}

std::vector<std::string> names(const std::vector<const baud::ReferenceDevice*>& matched) {
    std::vector<std::string> out;
    for (const auto* d : matched) out.push_back(d ? d->name : "none");
    return out;
}

}

TEST_CASE("the library holds the reference and description of every folder in cells/", "[reference]") {
    int cells = 0;
    for (const auto& entry : fs::directory_iterator(BAUD_CELLS_DIR)) {
        if (!entry.is_directory()) continue;
        const std::string cell = entry.path().filename().string();
        for (const std::string kind : {"cdl", "toml"}) {
            const fs::path path = entry.path() / (cell + "." + kind);
            INFO(path);
            const std::string* text = baud::cell_text(cell, kind);
            if (!fs::exists(path)) {
                CHECK(text == nullptr);
                continue;
            }
            REQUIRE(text != nullptr);
            CHECK(*text == file_text(path));
        }
        ++cells;
    }
    CHECK(cells >= 2);
    CHECK(baud::cell_text("NOCELL_X1", "cdl") == nullptr);
    CHECK(baud::cell_text("INV_X1", "lef") == nullptr);
    CHECK(baud::cell_text("INV_X1", "CDL") == nullptr);
}

TEST_CASE("INV_X1 reads with the totals of its description", "[reference]") {
    const Reference& inv = baud::reference("INV_X1");
    CHECK(&inv == &baud::reference("INV_X1"));
    CHECK(inv.cell == "INV_X1");
    CHECK(inv.ports == std::vector<std::string>{"A", "Y", "VDD", "VSS"});
    REQUIRE(inv.devices.size() == 2);

    const auto* n = inv.find("MN0");
    REQUIRE(n != nullptr);
    CHECK(n->kind == nmos);
    CHECK(n->gate == "A");
    CHECK(n->drain == "Y");
    CHECK(n->source == "VSS");
    CHECK(n->w == 740);
    CHECK(n->l == 130);
    CHECK(n->fingers == 2);
    CHECK(n->base == 1);

    const auto* p = inv.find("MP0");
    REQUIRE(p != nullptr);
    CHECK(p->kind == pmos);
    CHECK(p->w == 1120);
    CHECK(p->fingers == 2);
    CHECK(inv.find("MN1") == nullptr);
}

TEST_CASE("XOR2_X1 reads with the totals of its description", "[reference]") {
    const Reference& xor2 = baud::reference("XOR2_X1");
    CHECK(xor2.ports == std::vector<std::string>{"A", "B", "Y", "VDD", "VSS"});
    std::vector<std::string> order;
    for (const auto& d : xor2.devices) {
        order.push_back(d.name);
        CHECK(d.w == (d.kind == nmos ? 550 : 1000));
        CHECK(d.l == 130);
        CHECK(d.fingers == 2);
        CHECK(d.base == 1);
    }
    CHECK(order == std::vector<std::string>{"MN0", "MN1", "MP0", "MP1", "MN2", "MN3", "MN4", "MP2", "MP3", "MP4"});

    const auto* mn3 = xor2.find("MN3");
    REQUIRE(mn3 != nullptr);
    CHECK(mn3->gate == "A");
    CHECK(mn3->source == "x");
    CHECK(mn3->drain == "Y");
}

TEST_CASE("reference refuses a cell that the library does not hold", "[reference]") {
    REQUIRE_THROWS_MATCHES(baud::reference("NOCELL_X1"), ReferenceError, MessageMatches(ContainsSubstring("NOCELL_X1.cdl")));
}

TEST_CASE("the CDL reader takes comments, continuations, other subcircuits and keywords in any case", "[reference]") {
    const std::string cdl = lines({
        "* INV of two fingers",
        ".subckt OTHER a b",
        "R1 a b 1k",
        "M1 a b c d nch w=1 l=1",
        ".ends OTHER",
        "",
        ".SUBCKT ONE A Y",
        "+ VDD VSS",
        "MN0_1 Y A VSS VSS SG13_LV_NMOS W = 0.37U",
        "* between the line and its continuation",
        "+ L=130N",
        "MN0_2 VSS A Y VSS sg13_lv_nmos w=3.7e-7 l=0.13e-6 m=1 nf=1",
        ".Ends ONE",
        ".end",
    });
    const Reference r = accepted(cdl);
    CHECK(r.ports == std::vector<std::string>{"A", "Y", "VDD", "VSS"});
    REQUIRE(r.devices.size() == 1);
    CHECK(r.devices[0].name == "MN0");
    CHECK(r.devices[0].kind == nmos);
    CHECK(r.devices[0].w == 740);
    CHECK(r.devices[0].l == 130);
    CHECK(r.devices[0].fingers == 2);
}

TEST_CASE("the CDL reader takes a device of one finger without a suffix", "[reference]") {
    const Reference r = accepted(lines({".SUBCKT ONE A Y VDD VSS", "MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u", ".ENDS"}));
    REQUIRE(r.devices.size() == 1);
    CHECK(r.devices[0].fingers == 1);
    CHECK(r.devices[0].w == 740);
}

TEST_CASE("the CDL reader refuses a missing subcircuit or .ENDS with the cell and line", "[reference]") {
    refused_cdl(replaced(one_cdl, ".SUBCKT ONE", ".SUBCKT TWO"), "ONE.cdl: no .SUBCKT ONE");
    refused_cdl(replaced(one_cdl, ".ENDS\n", ""), "ONE.cdl line 1: .SUBCKT ONE has no .ENDS");
    refused_cdl(replaced(one_cdl, ".ENDS\n", ".ENDS\n.SUBCKT OTHER a\n"), "ONE.cdl line 5: .SUBCKT OTHER has no .ENDS");
    refused_cdl(replaced(one_cdl, ".ENDS\n", ".SUBCKT OTHER a\n.ENDS\n"), "ONE.cdl line 4: .SUBCKT inside .SUBCKT ONE");
    refused_cdl(one_cdl + one_cdl, "ONE.cdl line 5: a second .SUBCKT ONE");
    refused_cdl(replaced(one_cdl, ".ENDS", ".ENDS TWO"), "ONE.cdl line 4");
    refused_cdl("", "ONE.cdl: no .SUBCKT ONE");
}

TEST_CASE("the CDL reader refuses an unknown model and a missing w or l", "[reference]") {
    refused_cdl(replaced(one_cdl, "VSS sg13_lv_nmos w=0.37u l=0.13u\nMN0_2", "VSS sg13_hv_nmos w=0.37u l=0.13u\nMN0_2"),
                "ONE.cdl line 2: MN0_1 has the unknown model sg13_hv_nmos");
    refused_cdl(replaced(one_cdl, first_finger, "MN0_1 Y A VSS VSS sg13_lv_nmos l=0.13u"), "ONE.cdl line 2: MN0_1 has no w");
    refused_cdl(replaced(one_cdl, second_finger, "MN0_2 VSS A Y VSS sg13_lv_nmos w=0.37u"), "ONE.cdl line 3: MN0_2 has no l");
}

TEST_CASE("the CDL reader takes m and nf of 1 only", "[reference]") {
    accepted(replaced(one_cdl, first_finger, first_finger + " m=1 nf=1.0"));
    refused_cdl(replaced(one_cdl, first_finger, first_finger + " m=2"), "ONE.cdl line 2: MN0_1 m=2 must be 1");
    refused_cdl(replaced(one_cdl, first_finger, first_finger + " nf=2"), "ONE.cdl line 2: MN0_1 nf=2 must be 1");
    refused_cdl(replaced(one_cdl, first_finger, first_finger + " M=0"), "MN0_1 m=0 must be 1");
}

TEST_CASE("the CDL reader refuses a length off the 5 nm grid", "[reference]") {
    SECTION("w just off the grid on either side of 0.375 um") {
        const std::string w = GENERATE(as<std::string>{}, "0.374u", "0.3751u", "0.376u", "374.9n", "3.749e-7");
        refused_cdl(replaced(one_cdl, "w=0.37u l=0.13u\nMN0_2", "w=" + w + " l=0.13u\nMN0_2"), "ONE.cdl line 2: MN0_1 w=" + w + " is off the 5 nm grid");
    }
    SECTION("w on the grid in every notation") {
        const std::string w = GENERATE(as<std::string>{}, "0.375u", "375n", "3.75e-7", "0.000000375", "375.000n");
        const Reference r = accepted(replaced(one_cdl, "w=0.37u l=0.13u\nMN0_2", "w=" + w + " l=0.13u\nMN0_2"),
                                     description(device_entry("MN0", nmos, "0.745")));
        CHECK(r.devices[0].w == 745);
    }
    SECTION("l") {
        refused_cdl(replaced(one_cdl, first_finger, "MN0_1 Y A VSS VSS sg13_lv_nmos w=0.37u l=0.131u"), "MN0_1 l=0.131u is off the 5 nm grid");
        refused_cdl(replaced(one_cdl, first_finger, "MN0_1 Y A VSS VSS sg13_lv_nmos w=0.37u l=0.134u"), "MN0_1 l=0.134u is off the 5 nm grid");
    }
    SECTION("a length that is not a number or not positive") {
        refused_cdl(replaced(one_cdl, "w=0.37u l=0.13u\nMN0_2", "w=0.37x l=0.13u\nMN0_2"), "MN0_1 w=0.37x is not a length");
        refused_cdl(replaced(one_cdl, "w=0.37u l=0.13u\nMN0_2", "w=0.37um l=0.13u\nMN0_2"), "MN0_1 w=0.37um is not a length");
        refused_cdl(replaced(one_cdl, "w=0.37u l=0.13u\nMN0_2", "w=0 l=0.13u\nMN0_2"), "MN0_1 w=0 must be more than zero");
        refused_cdl(replaced(one_cdl, "w=0.37u l=0.13u\nMN0_2", "w=-0.37u l=0.13u\nMN0_2"), "MN0_1 w=-0.37u must be more than zero");
    }
}

TEST_CASE("the CDL reader refuses fingers of one device that differ", "[reference]") {
    SECTION("source and drain swapped is one device") {
        const Reference r = accepted(replaced(one_cdl, second_finger, "MN0_2 Y A VSS VSS sg13_lv_nmos w=0.37u l=0.13u"));
        CHECK(r.devices[0].fingers == 2);
    }
    SECTION("gate") {
        refused_cdl(replaced(one_cdl, second_finger, "MN0_2 VSS B Y VSS sg13_lv_nmos w=0.37u l=0.13u"), "ONE.cdl line 3: MN0_2 has gate B, MN0_1 gate A");
    }
    SECTION("L one grid step longer") {
        refused_cdl(replaced(one_cdl, second_finger, "MN0_2 VSS A Y VSS sg13_lv_nmos w=0.37u l=0.135u"), "ONE.cdl line 3: MN0_2 has l 0.135 um, MN0_1 l 0.130 um");
    }
    SECTION("kind") {
        refused_cdl(replaced(one_cdl, second_finger, "MN0_2 VDD A Y VDD sg13_lv_pmos w=0.37u l=0.13u"), "ONE.cdl line 3: MN0_2 is sg13_lv_pmos, MN0_1 is sg13_lv_nmos");
    }
    SECTION("source and drain") {
        refused_cdl(replaced(one_cdl, second_finger, "MN0_2 VSS A Z VSS sg13_lv_nmos w=0.37u l=0.13u"), "ONE.cdl line 3: MN0_2 lies between Z and VSS, MN0_1 between VSS and Y");
        refused_cdl(replaced(one_cdl, second_finger, "MN0_2 Y A Y VSS sg13_lv_nmos w=0.37u l=0.13u"), "MN0_2 lies between Y and Y");
    }
    SECTION("a name with and without a finger number, twice, or with a gap") {
        refused_cdl(replaced(one_cdl, "MN0_2", "MN0"), "ONE.cdl line 3: MN0 and MN0_1 (line 2) name one device");
        refused_cdl(replaced(one_cdl, "MN0_2", "MN0_1"), "ONE.cdl line 3: finger MN0_1 appears twice");
        refused_cdl(replaced(one_cdl, "MN0_2", "MN0_3"), "ONE.cdl line 2: the fingers of MN0 are not numbered 1 to 2");
        refused_cdl(replaced(one_cdl, "MN0_2", "MN0_0"), "ONE.cdl line 2: the fingers of MN0 are not numbered 1 to 2");
    }
}

TEST_CASE("the CDL reader refuses a bulk off its supply", "[reference]") {
    refused_cdl(replaced(one_cdl, "MN0_1 Y A VSS VSS", "MN0_1 Y A VSS VDD"), "ONE.cdl line 2: MN0_1 bulk VDD, the bulk of sg13_lv_nmos must be VSS");
    const std::string p_cdl = lines({".SUBCKT ONE A Y VDD VSS", "MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u", ".ENDS"});
    const std::string p_description = description(device_entry("MP0", pmos, "1.12"));
    accepted(p_cdl, p_description);
    refused(replaced(p_cdl, "VDD VDD", "VDD VSS"), p_description, "ONE.cdl line 2: MP0 bulk VSS, the bulk of sg13_lv_pmos must be VDD");
    refused(replaced(p_cdl, "VDD VDD", "VDD vdd"), p_description, "MP0 bulk vdd");
}

TEST_CASE("the CDL reader refuses every line it cannot read", "[reference]") {
    refused_cdl(replaced(one_cdl, second_finger, "R1 Y VSS 1k"), "ONE.cdl line 3: cannot read 'R1 Y VSS 1k'");
    refused_cdl(replaced(one_cdl, second_finger, "XI0 A Y INV"), "ONE.cdl line 3: cannot read 'XI0 A Y INV'");
    refused_cdl(replaced(one_cdl, second_finger, ".param x=1"), "ONE.cdl line 3: cannot read '.param x=1'");
    refused_cdl(replaced(one_cdl, second_finger, "MN0_2 VSS A Y"), "ONE.cdl line 3: cannot read 'MN0_2 VSS A Y'");
    refused_cdl(replaced(one_cdl, second_finger, "MN0_2 VSS A Y VSS w=0.37u l=0.13u sg13_lv_nmos"), "ONE.cdl line 3: cannot read");
    refused_cdl(replaced(one_cdl, second_finger, second_finger + " ad=1p"), "ONE.cdl line 3: MN0_2 has the unknown parameter ad");
    refused_cdl(replaced(one_cdl, second_finger, second_finger + " 2"), "ONE.cdl line 3: cannot read '2' in MN0_2");
    refused_cdl(replaced(one_cdl, second_finger, second_finger + " w=0.37u"), "ONE.cdl line 3: MN0_2 gives w twice");
    refused_cdl("+ VDD VSS\n" + one_cdl, "ONE.cdl line 1: continuation line");
    refused_cdl(".global VDD VSS\n" + one_cdl, "ONE.cdl line 1: cannot read '.global VDD VSS' outside a subcircuit");
    refused_cdl(one_cdl + ".end\n" + one_cdl, "ONE.cdl line 6: cannot read '.SUBCKT ONE A Y VDD VSS' after .END");
    refused_cdl(replaced(one_cdl, "A Y VDD VSS", "A Y VDD VSS A"), "ONE.cdl line 1: port A appears twice");
    refused_cdl(replaced(one_cdl, "A Y VDD VSS", "A Y VDD VSS PARAMS: x=1"), "ONE.cdl line 1: cannot read the port 'x=1'");
}

TEST_CASE("the description reader takes the TOML the cell descriptions use", "[reference]") {
    const std::string toml = lines({
        "# INV of two fingers",
        "name = \"ONE\"   # the cell",
        "function = 'Y = !A'",
        "drive = 1",
        "scale = -1.5e3",
        "shipped = true",
        "pins = [\"A\", \"Y\",]",
        "none = []",
        "quoted = \"a \\\"b\\\" # c\"",
        "",
        "[characterisation]",
        "corners = [ 'typ', \"slow\" ]",
        "",
        "[[pin]]",
        "name = \"A\"",
        "direction = \"input\"",
        "function = \"\"",
        "",
        "[[pin]]",
        "name = \"Y\"",
        "direction = 'output'",
        "",
        "  [[device]]  # the only one",
        "names = [\"MN0\"]",
        "kind = \"sg13_lv_nmos\"",
        "w_um = 0.74",
        "base_fingers = 2",
    });
    const Reference r = accepted(one_cdl, toml);
    CHECK(r.devices[0].base == 2);
}

TEST_CASE("the description reader refuses any other line with its number", "[reference]") {
    const std::string bad = GENERATE(as<std::string>{}, "this is not toml", "key = ", "key = \"open", "key = \"\"\"text\"\"\"", "key = [1, 2]",
                                     "key = {a = 1}", "key = 1979-05-27", "a.b = 1", "\"quoted\" = 1", "key = 1 2", "key = 01",
                                     "key = 1_000", "key = .5", "key = yes", "key = \"\\x\"", "[table", "[[table]", "[table]]",
                                     "[table] x", "key = [\"a\"", "key = inf", "= 1");
    refused(one_cdl, "name = \"ONE\"\n" + bad + "\n" + device_entry("MN0", nmos, "0.74"), "ONE.toml line 2: cannot read");
}

TEST_CASE("the description reader refuses a key or table given twice", "[reference]") {
    refused(one_cdl, "name = \"ONE\"\nname = \"ONE\"\n" + device_entry("MN0", nmos, "0.74"), "ONE.toml line 2: cannot read 'name = \"ONE\"', key name is given twice");
    refused(one_cdl, description(device_entry("MN0", nmos, "0.74") + "[extra]\n[extra]\n"), "ONE.toml line 9: cannot read '[extra]', table extra is defined again");
    refused(one_cdl, description(device_entry("MN0", nmos, "0.74") + "[device]\n"), "table device is defined again");
}

TEST_CASE("the description reader refuses a device entry it cannot use", "[reference]") {
    refused(one_cdl, "name = \"TWO\"\n" + device_entry("MN0", nmos, "0.74"), "ONE.toml line 1: name = \"TWO\" is not \"ONE\"");
    refused(one_cdl, device_entry("MN0", nmos, "0.74"), "ONE.toml: name is missing");
    refused(one_cdl, replaced(one_description, "kind = \"sg13_lv_nmos\"\n", ""), "ONE.toml line 3: [[device]] has no kind");
    refused(one_cdl, replaced(one_description, "w_um = 0.74\n", ""), "ONE.toml line 3: [[device]] has no w_um");
    refused(one_cdl, replaced(one_description, "base_fingers = 1\n", ""), "ONE.toml line 3: [[device]] has no base_fingers");
    refused(one_cdl, replaced(one_description, "name = \"MN0\"\n", ""), "ONE.toml line 3: [[device]] has no name");
    refused(one_cdl, replaced(one_description, "w_um = 0.74", "w_um = \"0.74\""), "ONE.toml line 6: w_um = \"0.74\" is not a number");
    refused(one_cdl, replaced(one_description, "base_fingers = 1", "base_fingers = 1.0"), "ONE.toml line 7: base_fingers = 1.0 is not an integer");
    refused(one_cdl, replaced(one_description, "name = \"MN0\"", "name = \"MN0\"\nnames = [\"MN0\"]"), "[[device]] gives both name and names");
    refused(one_cdl, replaced(one_description, "name = \"MN0\"", "names = []"), "ONE.toml line 4: names is empty");
    refused(one_cdl, replaced(one_description, "name = \"MN0\"", "name = \"MN0\"\nl_um = 0.13"), "ONE.toml line 5: [[device]] takes name or names, kind, w_um and base_fingers, not l_um");
    refused(one_cdl, replaced(one_description, "[[device]]", "[device]"), "ONE.toml line 3: devices are listed as [[device]], not [device]");
}

TEST_CASE("the cross-check refuses devices that the CDL and description do not share", "[reference]") {
    refused(one_cdl, description(""), "ONE.cdl line 2: MN0 is in no [[device]] of ONE.toml");
    refused(one_cdl, description(device_entry("MN1", nmos, "0.74")), "ONE.toml line 3: MN1 is not in ONE.cdl");
    refused(one_cdl, description(device_entry("MN0", nmos, "0.74") + device_entry("MN1", nmos, "0.74")), "ONE.toml line 9: MN1 is not in ONE.cdl");
    refused(one_cdl, description(device_entry("MN0", nmos, "0.74") + device_entry("MN0", nmos, "0.74")), "ONE.toml line 9: MN0 is described twice");
    refused(one_cdl, description(device_entry("MN0", pmos, "0.74")), "ONE.toml line 3: MN0 kind sg13_lv_pmos differs from sg13_lv_nmos in ONE.cdl");
}

TEST_CASE("the cross-check refuses a w_um that differs from the CDL's total by any amount", "[reference]") {
    const std::string w_um = GENERATE(as<std::string>{}, "0.735", "0.745", "0.741", "0.739", "0.7401", "0.7399", "0.7424", "0.7376", "0.75", "1",
                                      "-0.74", "0", "7.41e-1");
    refused(one_cdl, description(device_entry("MN0", nmos, w_um)),
            "ONE.toml line 6: MN0 w_um = " + w_um + " is not the total of its fingers in ONE.cdl, 0.740 um");
}

TEST_CASE("the cross-check refuses a w_um out of range", "[reference]") {
    refused(one_cdl, description(device_entry("MN0", nmos, "1e300")), "ONE.toml line 6: MN0 w_um = 1e300 is out of range");
}

TEST_CASE("the cross-check takes a w_um equal to the CDL's total in any notation", "[reference]") {
    const std::string w_um = GENERATE(as<std::string>{}, "0.74", "0.740", "0.7400000", "7.4e-1", "740e-3", "+0.74");
    CHECK(accepted(one_cdl, description(device_entry("MN0", nmos, w_um))).devices[0].w == 740);
}

TEST_CASE("the cross-check refuses base_fingers below 1", "[reference]") {
    refused(one_cdl, description(device_entry("MN0", nmos, "0.74", "0")), "ONE.toml line 7: base_fingers = 0 must be at least 1");
    refused(one_cdl, description(device_entry("MN0", nmos, "0.74", "-1")), "base_fingers = -1 must be at least 1");
    refused(one_cdl, description(device_entry("MN0", nmos, "0.74", "2147483648")), "base_fingers = 2147483648 is out of range");
    CHECK(accepted(one_cdl, description(device_entry("MN0", nmos, "0.74", "1"))).devices[0].base == 1);
    CHECK(accepted(one_cdl, description(device_entry("MN0", nmos, "0.74", "4"))).devices[0].base == 4);
}

TEST_CASE("maximum_matching finds the matching that a greedy first pick misses", "[reference]") {
    // left 0 takes right 0 first, which left 1 alone can use
    CHECK(baud::maximum_matching({{0, 1}, {0}}, 2) == std::vector<int>{1, 0});
    CHECK(baud::maximum_matching({{0, 1, 2}, {0, 1}, {0}}, 3) == std::vector<int>{2, 1, 0});
    CHECK(baud::maximum_matching({{1}, {0, 1}}, 2) == std::vector<int>{1, 0});
    CHECK(baud::maximum_matching({{0}, {0}}, 1) == std::vector<int>{0, -1});
    CHECK(baud::maximum_matching({{}, {1}}, 2) == std::vector<int>{-1, 1});
    CHECK(baud::maximum_matching({}, 0).empty());
    REQUIRE_THROWS_AS(baud::maximum_matching({{2}}, 2), baud::ParameterError);
}

TEST_CASE("a declaration of XOR2_X1 matches its reference in any order", "[reference]") {
    const Reference& xor2 = baud::reference("XOR2_X1");
    std::vector<DeclaredDevice> declared = xor2_declaration();
    CHECK(names(baud::match_declaration(xor2, declared)) ==
          std::vector<std::string>{"MP1", "MP0", "MN1", "MN0", "MP2", "MP3", "MP4", "MN2", "MN3", "MN4"});

    std::reverse(declared.begin(), declared.end());
    CHECK(names(baud::match_declaration(xor2, declared)) ==
          std::vector<std::string>{"MN4", "MN3", "MN2", "MP4", "MP3", "MP2", "MN0", "MN1", "MP0", "MP1"});
}

TEST_CASE("a declared device matches with source and drain in either order", "[reference]") {
    const Reference& inv = baud::reference("INV_X1");
    const DeclaredDevice p{"PMOS row, column 1", pmos, "A", "VDD", "Y"};
    for (const auto& n : {DeclaredDevice{"NMOS row, column 1", nmos, "A", "VSS", "Y"}, DeclaredDevice{"NMOS row, column 1", nmos, "A", "Y", "VSS"}}) {
        CAPTURE(n.left, n.right);
        CHECK(names(baud::match_declaration(inv, {n, p})) == std::vector<std::string>{"MN0", "MP0"});
        CHECK(names(baud::match_declaration(inv, {p, n})) == std::vector<std::string>{"MP0", "MN0"});
    }
}

TEST_CASE("identical devices in parallel match one declared device each", "[reference]") {
    const std::string cdl = lines({
        ".SUBCKT ONE A Y VDD VSS",
        "MN0 Y A VSS VSS sg13_lv_nmos w=0.37u l=0.13u",
        "MN1 VSS A Y VSS sg13_lv_nmos w=0.37u l=0.13u",
        ".ENDS",
    });
    const Reference r = accepted(cdl, description(device_entry("MN0", nmos, "0.37") + device_entry("MN1", nmos, "0.37")));
    const std::vector<DeclaredDevice> two{{"NMOS row, column 1", nmos, "A", "Y", "VSS"}, {"NMOS row, column 2", nmos, "A", "VSS", "Y"}};
    const auto matched = names(baud::match_declaration(r, two));
    CHECK(std::set<std::string>(matched.begin(), matched.end()) == std::set<std::string>{"MN0", "MN1"});

    REQUIRE_THROWS_MATCHES(baud::match_declaration(r, {two[0]}), ReferenceError,
                           MessageMatches(ContainsSubstring("MN1 (sg13_lv_nmos, gate A, between Y and VSS) is not in the declaration")));
    const std::vector<DeclaredDevice> three{two[0], two[1], {"NMOS row, column 3", nmos, "A", "Y", "VSS"}};
    REQUIRE_THROWS_MATCHES(baud::match_declaration(r, three), ReferenceError,
                           MessageMatches(ContainsSubstring("NMOS row, column 3 (gate A, between Y and VSS) matches no device of the reference")));
}

TEST_CASE("a declaration missing a device is refused with the device named", "[reference]") {
    REQUIRE_THROWS_MATCHES(baud::match_declaration(baud::reference("XOR2_X1"), xor2_declaration("VSS n1 Y A x")), ReferenceError,
                           MessageMatches(ContainsSubstring("XOR2_X1: the declaration differs from the reference: MN4 (sg13_lv_nmos, gate B, between VSS and x) is not in the declaration")));
}

TEST_CASE("a declaration with an extra device is refused with the device named", "[reference]") {
    std::vector<DeclaredDevice> declared = xor2_declaration();
    declared.push_back({"NMOS row, column 5", nmos, "cn", "n2", "VSS"});
    REQUIRE_THROWS_MATCHES(baud::match_declaration(baud::reference("XOR2_X1"), declared), ReferenceError,
                           MessageMatches(ContainsSubstring("XOR2_X1: the declaration differs from the reference: NMOS row, column 5 (gate cn, between n2 and VSS) matches no device of the reference")));
}

TEST_CASE("a declared device on a wrong net is refused with both devices named", "[reference]") {
    const Reference& xor2 = baud::reference("XOR2_X1");
    SECTION("gate") {
        REQUIRE_THROWS_MATCHES(baud::match_declaration(xor2, xor2_declaration("VSS n1 Y B x B VSS")), ReferenceError,
                               MessageMatches(ContainsSubstring("MN3 (sg13_lv_nmos, gate A, between x and Y) is not in the declaration; "
                                                                "NMOS row, column 4 (gate B, between Y and x) matches no device of the reference")));
    }
    SECTION("diffusion") {
        REQUIRE_THROWS_MATCHES(baud::match_declaration(xor2, xor2_declaration("VSS n1 Z A x B VSS")), ReferenceError,
                               MessageMatches(ContainsSubstring("MN2 (sg13_lv_nmos, gate n1, between Y and VSS) is not in the declaration") &&
                                              ContainsSubstring("MN3 (sg13_lv_nmos, gate A, between x and Y) is not in the declaration") &&
                                              ContainsSubstring("NMOS row, column 3 (gate n1, between VSS and Z) matches no device") &&
                                              ContainsSubstring("NMOS row, column 4 (gate A, between Z and x) matches no device")));
    }
    SECTION("kind") {
        std::vector<DeclaredDevice> declared = xor2_declaration();
        declared.back().kind = pmos;
        REQUIRE_THROWS_MATCHES(baud::match_declaration(xor2, declared), ReferenceError,
                               MessageMatches(ContainsSubstring("MN4 (sg13_lv_nmos, gate B, between VSS and x) is not in the declaration") &&
                                              ContainsSubstring("NMOS row, column 5 (gate B, between x and VSS) matches no device")));
    }
}

TEST_CASE("an empty declaration matches only an empty reference", "[reference]") {
    const Reference empty = accepted(lines({".SUBCKT ONE VDD VSS", ".ENDS"}), description("", ""));
    CHECK(baud::match_declaration(empty, {}).empty());
    REQUIRE_THROWS_AS(baud::match_declaration(baud::reference("INV_X1"), {}), ReferenceError);
}

TEST_CASE("a control byte in the CDL or the description is refused naming the byte and its line", "[reference]") {
    for (int byte = 0; byte < 0x80; ++byte) {
        CAPTURE(byte);
        const std::string text(1, static_cast<char>(byte));
        const std::string cdl = "* a comment that ends in the byte" + text + "\n" + one_cdl;
        const std::string toml = replaced(one_description, "\n", "\n# a comment that ends in the byte" + text + "\n");
        const bool allowed = byte == '\t' || byte == '\n' || byte == '\r' || (byte >= 0x20 && byte < 0x7f);
        if (allowed) {
            accepted(cdl);
            accepted(one_cdl, toml);
            continue;
        }
        char code[8];
        std::snprintf(code, sizeof code, "(0x%02x) is not text", byte);
        refused(cdl, one_description, "ONE.cdl line 1: the control byte ");
        refused(cdl, one_description, code);
        refused(one_cdl, toml, "ONE.toml line 2: the control byte ");
        refused(one_cdl, toml, code);
    }
    refused(replaced(one_cdl, ".ENDS\n", std::string(".ENDS\n\n\n") + '\0'), one_description, "ONE.cdl line 7: the control byte NUL (0x00) is not text");
    refused(replaced(one_cdl, "MN0_2", "\x1bMN0_2"), one_description, "ONE.cdl line 3: the control byte ESC (0x1b) is not text");
    refused(one_cdl, one_description + "\x7f", "ONE.toml line 16: the control byte DEL (0x7f) is not text");
    refused(one_cdl, "\x1f" + one_description, "ONE.toml line 1: the control byte US (0x1f) is not text");
}

TEST_CASE("the CDL reader refuses a device named twice without finger numbers as a repeated name", "[reference]") {
    const std::string cdl = replaced(replaced(one_cdl, "MN0_1", "MN0"), "MN0_2", "MN0");
    refused_cdl(cdl, "ONE.cdl line 3: MN0 is named twice, first at line 2");
    refused_cdl(replaced(one_cdl, "MN0_1", "MN0"), "ONE.cdl line 3: MN0_2 and MN0 (line 2) name one device both with and without a finger number");
}

TEST_CASE("the pins of the description are the ports of the CDL less the supplies", "[reference]") {
    const Reference r = accepted(one_cdl);
    REQUIRE(r.pins.size() == 2);
    CHECK(r.pins[0].name == "A");
    CHECK(r.pins[0].direction == baud::Direction::input);
    CHECK(r.pins[1].name == "Y");
    CHECK(r.pins[1].direction == baud::Direction::output);
    CHECK(r.pin("A") == &r.pins[0]);
    CHECK(r.pin("VDD") == nullptr);
    CHECK(r.pin("MN0") == nullptr);

    const Reference& dffr = baud::reference("DFFR_X1");
    std::vector<std::string> names;
    for (const auto& pin : dffr.pins) names.push_back(pin.name + (pin.direction == baud::Direction::input ? " in" : " out"));
    CHECK(names == std::vector<std::string>{"D in", "CLK in", "RESET_B in", "Q out"});
}

TEST_CASE("a pin of the description that is not a port of the CDL is refused naming it", "[reference]") {
    refused(one_cdl, replaced(one_description, "name = \"A\"", "name = \"AN\""),
            "ONE.toml line 10: pin AN is not a port of ONE.cdl, whose .SUBCKT line (line 1) names A Y VDD VSS");
    refused(replaced(one_cdl, "ONE A Y", "ONE Y"), one_description, "ONE.toml line 10: pin A is not a port of ONE.cdl, whose .SUBCKT line (line 1) names Y VDD VSS");
    refused(replaced(one_cdl, "ONE A Y", "ONE A"), one_description, "ONE.toml line 14: pin Y is not a port of ONE.cdl");
}

TEST_CASE("a port of the CDL that is no pin of the description is refused naming it", "[reference]") {
    refused(replaced(one_cdl, "A Y VDD VSS", "A Y B VDD VSS"), one_description, "ONE.cdl line 1: port B is in no [[pin]] of ONE.toml");
    refused(one_cdl, description(device_entry("MN0", nmos, "0.74"), ""), "ONE.cdl line 1: port A is in no [[pin]] of ONE.toml");
    refused("* first\n" + replaced(one_cdl, "ONE A Y", "ONE A Y Z"), one_description, "ONE.cdl line 2: port Z is in no [[pin]] of ONE.toml");
}

TEST_CASE("a CDL without a supply port and a described supply pin are refused", "[reference]") {
    refused(replaced(one_cdl, "A Y VDD VSS", "A Y VDD"), one_description, "ONE.cdl line 1: .SUBCKT ONE has no port VSS, which every cell draws as a rail");
    refused(replaced(one_cdl, "A Y VDD VSS", "A Y VSS"), one_description, "ONE.cdl line 1: .SUBCKT ONE has no port VDD, which every cell draws as a rail");
    for (const std::string supply : {"VDD", "VSS"})
        refused(one_cdl, one_description + lines({"", "[[pin]]", "name = \"" + supply + "\"", "direction = \"input\""}),
                "ONE.toml line 18: pin " + supply + " is a supply, which the cell draws as its rail and the description does not list");
}

TEST_CASE("the description reader refuses a pin entry it cannot use", "[reference]") {
    refused(one_cdl, one_description + lines({"", "[[pin]]", "name = \"A\"", "direction = \"input\""}), "ONE.toml line 18: pin A is described twice");
    refused(one_cdl, replaced(one_description, "direction = \"input\"", "direction = \"inout\""),
            "ONE.toml line 11: pin A direction = \"inout\" is not \"input\" or \"output\"");
    refused(one_cdl, replaced(one_description, "direction = \"output\"", "direction = \"Output\""), "ONE.toml line 15: pin Y direction = \"Output\"");
    refused(one_cdl, replaced(one_description, "direction = \"input\"\n", ""), "ONE.toml line 9: [[pin]] has no direction");
    refused(one_cdl, replaced(one_description, "name = \"Y\"\n", ""), "ONE.toml line 13: [[pin]] has no name");
    refused(one_cdl, replaced(one_description, "direction = \"input\"", "direction = 1"), "ONE.toml line 11: direction = 1 is not a string");
    refused(one_cdl, replaced(one_description, "direction = \"input\"", "direction = \"input\"\ncap = 1"), "ONE.toml line 12: [[pin]] takes name, direction and function, not cap");
    refused(one_cdl, description(device_entry("MN0", nmos, "0.74"), lines({"", "[pin]", "name = \"A\"", "direction = \"input\""})),
            "ONE.toml line 9: pins are listed as [[pin]], not [pin]");
}

#include <catch2/catch_test_macros.hpp>
#include <catch2/generators/catch_generators.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <set>
#include <string>
#include <vector>

#include "check.hpp"
#include "merge.hpp"
#include "primitives.hpp"
#include "slice.hpp"

using baud::Chain;
using baud::Coord;
using baud::MosStack;
using baud::ParameterError;
using baud::StackMode;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::Equals;

namespace {

const baud::Tech& kit() { return baud::tech(); }

MosStack nmos(Coord w, int nf) {
    MosStack m;
    m.device = "sg13_lv_nmos";
    m.w = w;
    m.l = kit().rule("Gat_a");
    m.nf = nf;
    m.gates = {"A"};
    m.diffusion = {"VSS", "Y"};
    m.row_height = baud::Slice::make(kit()).nmos_row();
    return m;
}

MosStack series(Coord w, int nf, std::vector<std::string> gates) {
    MosStack m = nmos(w, nf);
    m.mode = StackMode::series;
    m.gates = std::move(gates);
    return m;
}

std::vector<std::string> node_nets(const Chain& c) {
    std::vector<std::string> out;
    for (const auto& n : c.nodes) out.push_back(n.net);
    return out;
}

std::vector<std::string> gate_nets(const Chain& c) {
    std::vector<std::string> out;
    for (const auto& g : c.gates) out.push_back(g.net);
    return out;
}

// gate centre to gate centre of the first two fingers of a parallel pair
Coord contacted_pitch(const std::vector<const Chain*>& rows) {
    auto gaps = baud::shared_gaps(kit(), rows);
    auto place = baud::place_chain(kit(), *rows.front(), 0, gaps, 0, rows.front()->finger);
    REQUIRE(place.gate_left.size() == 2);
    return place.gate_left[1] - place.gate_left[0];
}

}

TEST_CASE("MosStack refuses a finger off the grid", "[primitives]") {
    REQUIRE_THROWS_MATCHES(nmos(745, 2).validate(kit()), ParameterError, MessageMatches(ContainsSubstring("w/nf =")));
    REQUIRE_THROWS_MATCHES(nmos(745, 2).validate(kit()), ParameterError, MessageMatches(ContainsSubstring("grid")));
    REQUIRE_THROWS_MATCHES(nmos(742, 1).validate(kit()), ParameterError, MessageMatches(ContainsSubstring("w/nf =")));
    REQUIRE_THROWS_MATCHES(nmos(1010, 5).validate(kit()), ParameterError, MessageMatches(ContainsSubstring("w/nf =")));
    REQUIRE_NOTHROW(nmos(750, 2).validate(kit()));
}

TEST_CASE("MosStack refuses a finger below the smallest it can contact", "[primitives]") {
    const Coord smallest = kit().rule("Act_a");

    REQUIRE_NOTHROW(nmos(2 * smallest, 2).validate(kit()));
    REQUIRE_THROWS_MATCHES(nmos(2 * (smallest - kit().grid()), 2).validate(kit()), ParameterError,
                           MessageMatches(ContainsSubstring("w/nf =") && ContainsSubstring("smallest finger")));
}

TEST_CASE("MosStack refuses a finger taller than its row", "[primitives]") {
    const Coord row = baud::Slice::make(kit()).nmos_row();

    REQUIRE_NOTHROW(nmos(row, 1).validate(kit()));
    REQUIRE_NOTHROW(nmos(2 * row, 2).validate(kit()));
    REQUIRE_THROWS_MATCHES(nmos(row + kit().grid(), 1).validate(kit()), ParameterError,
                           MessageMatches(ContainsSubstring("w/nf =") && ContainsSubstring("NMOS row")));

    MosStack pmos = nmos(0, 1);
    pmos.device = "sg13_lv_pmos";
    pmos.row_height = baud::Slice::make(kit()).pmos_row();
    pmos.w = pmos.row_height + kit().grid();
    REQUIRE_THROWS_MATCHES(pmos.validate(kit()), ParameterError, MessageMatches(ContainsSubstring("PMOS row")));
}

TEST_CASE("MosStack refuses nf below one", "[primitives]") {
    REQUIRE_THROWS_MATCHES(nmos(740, 0).validate(kit()), ParameterError, MessageMatches(ContainsSubstring("nf = 0")));
    REQUIRE_THROWS_MATCHES(nmos(740, -2).validate(kit()), ParameterError, MessageMatches(ContainsSubstring("nf = -2")));
    REQUIRE_THROWS_AS(nmos(740, 0).chain(kit()), ParameterError);
}

TEST_CASE("MosStack refuses a gate length below Gat.a or off the grid", "[primitives]") {
    MosStack m = nmos(740, 1);

    m.l = kit().rule("Gat_a") - kit().grid();
    REQUIRE_THROWS_MATCHES(m.validate(kit()), ParameterError, MessageMatches(ContainsSubstring("l =") && ContainsSubstring("Gat.a")));

    m.l = kit().rule("Gat_a") + 1;
    REQUIRE_THROWS_MATCHES(m.validate(kit()), ParameterError, MessageMatches(ContainsSubstring("l =") && ContainsSubstring("grid")));
}

TEST_CASE("a parallel chain alternates source and drain", "[primitives]") {
    SECTION("odd nf ends on the drain") {
        Chain c = nmos(3 * 370, 3).chain(kit());
        CHECK(node_nets(c) == std::vector<std::string>{"VSS", "Y", "VSS", "Y"});
        CHECK(gate_nets(c) == std::vector<std::string>{"A", "A", "A"});
        CHECK(c.finger == 370);
    }
    SECTION("even nf puts the source at both ends") {
        Chain c = nmos(740, 4).chain(kit());
        CHECK(node_nets(c) == std::vector<std::string>{"VSS", "Y", "VSS", "Y", "VSS"});
        CHECK(c.nodes.front().net == c.nodes.back().net);
        CHECK(c.finger == 185);
    }
    Chain c = nmos(740, 2).chain(kit());
    for (const auto& node : c.nodes) CHECK(node.contacted);
}

TEST_CASE("a series stack with nf = 2 draws mirrored branches with contacted inner nodes", "[primitives]") {
    SECTION("two gates") {
        Chain c = series(1480, 2, {"A", "B"}).chain(kit());
        CHECK(gate_nets(c) == std::vector<std::string>{"A", "B", "B", "A"});
        REQUIRE(c.nodes.size() == 5);
        CHECK(c.nodes[0].net == "VSS");
        CHECK(c.nodes[2].net == "Y");
        CHECK(c.nodes[4].net == "VSS");
        CHECK(c.nodes[1].net == c.nodes[3].net);
        CHECK(c.nodes[1].net != "VSS");
        CHECK(c.nodes[1].net != "Y");
        for (const auto& node : c.nodes) CHECK(node.contacted);
    }
    SECTION("three gates") {
        Chain c = series(1480, 2, {"A", "B", "C"}).chain(kit());
        CHECK(gate_nets(c) == std::vector<std::string>{"A", "B", "C", "C", "B", "A"});
        REQUIRE(c.nodes.size() == 7);
        CHECK(c.nodes[1].net == c.nodes[5].net);
        CHECK(c.nodes[2].net == c.nodes[4].net);
        CHECK(c.nodes[1].net != c.nodes[2].net);
        CHECK(c.nodes[3].net == "Y");
    }
}

TEST_CASE("a series stack with nf = 1 leaves its inner nodes uncontacted", "[primitives]") {
    Chain c = series(740, 1, {"A", "B", "C"}).chain(kit());
    REQUIRE(c.nodes.size() == 4);
    CHECK(c.nodes.front().net == "VSS");
    CHECK(c.nodes.back().net == "Y");
    CHECK(c.nodes.front().contacted);
    CHECK(c.nodes.back().contacted);
    CHECK_FALSE(c.nodes[1].contacted);
    CHECK_FALSE(c.nodes[2].contacted);

    // an uncontacted node only needs the poly space
    auto gaps = baud::shared_gaps(kit(), {&c});
    CHECK(gaps[1] == kit().rule("Gat_b"));
    CHECK(gaps[2] == kit().rule("Gat_b"));
}

TEST_CASE("a dogbone contact widens the contacted pitch", "[primitives]") {
    // a contact with its Activ enclosure is 0.30 um wide; the plan gives the
    // pitches from hand: 0.51 um for a straight finger, 0.57 um for a dogbone
    const Coord pad = kit().rule("Cnt_a") + 2 * kit().rule("Cnt_c");
    REQUIRE(pad == 300);

    Chain straight = nmos(2 * 400, 2).chain(kit());
    Chain at_pad = nmos(2 * pad, 2).chain(kit());
    Chain bone = nmos(2 * 290, 2).chain(kit());
    Chain just_below = nmos(2 * (pad - kit().grid()), 2).chain(kit());

    CHECK_FALSE(baud::dogbone(kit(), 400));
    CHECK_FALSE(baud::dogbone(kit(), pad));
    CHECK(baud::dogbone(kit(), pad - kit().grid()));

    CHECK(contacted_pitch({&straight}) == 510);
    CHECK(contacted_pitch({&at_pad}) == 510);
    CHECK(contacted_pitch({&bone}) == 570);
    CHECK(contacted_pitch({&just_below}) == 570);

    SECTION("rows that share gates take the wider gap, in either order") {
        CHECK(contacted_pitch({&straight, &bone}) == 570);
        CHECK(contacted_pitch({&bone, &straight}) == 570);
    }
}

TEST_CASE("a drawn series stack with nf = 2 straps its inner node and passes the own check", "[primitives]") {
    const Coord finger = GENERATE(740, baud::Slice::make(kit()).nmos_row());
    CAPTURE(finger);
    MosStack stack = series(2 * finger, 2, {"A", "B"});
    baud::Cell cell = baud::draw_stack(stack, kit());

    auto violations = baud::check_cell(cell, kit());
    INFO(baud::describe(violations));
    CHECK(violations.empty());

    // the inner node's Metal1 is one piece and touches no other net
    Chain c = stack.chain(kit());
    const std::string inner = c.nodes[1].net;
    baud::Region inner_metal, other_metal;
    for (const auto& s : cell.shapes) {
        if (s.layer != "Metal1") continue;
        if (s.net == inner) inner_metal.add(s.box);
        else other_metal.add(s.box);
    }
    CHECK(inner_metal.polygon_bounds().size() == 1);
    CHECK((inner_metal & other_metal).empty());
}

TEST_CASE("a stack drawn alone passes the own check at every finger it accepts", "[primitives]") {
    // the PCell places draw_stack alone, before any wiring joins its Metal1
    const Coord smallest = kit().rule("Act_a");
    const Coord finger = GENERATE_COPY(smallest, Coord{290}, Coord{400}, Coord{500}, baud::Slice::make(kit()).nmos_row());
    const int nf = GENERATE(1, 2);
    const bool in_series = GENERATE(false, true);
    CAPTURE(finger, nf, in_series);

    MosStack stack = in_series ? series(nf * finger, nf, {"A", "B"}) : nmos(nf * finger, nf);
    baud::Cell cell = baud::draw_stack(stack, kit());
    auto violations = baud::check_cell(cell, kit());
    INFO(baud::describe(violations));
    CHECK(violations.empty());
}

TEST_CASE("choose_fingers takes the request or the largest legal count below it", "[primitives]") {
    const Coord row = baud::Slice::make(kit()).nmos_row();

    SECTION("INV_X1 NMOS at request 3 falls back to 2") {
        auto choice = baud::choose_fingers(kit(), 740, 1, 3, row);
        CHECK(choice.count == 2);
        CHECK(choice.fell_back);
    }
    SECTION("INV_X1 NMOS at request 4 takes 4 fingers of 185 nm") {
        auto choice = baud::choose_fingers(kit(), 740, 1, 4, row);
        CHECK(choice.count == 4);
        CHECK_FALSE(choice.fell_back);
        CHECK(740 / choice.count == 185);
    }
    SECTION("a request met exactly does not fall back") {
        auto choice = baud::choose_fingers(kit(), 740, 1, 1, row);
        CHECK(choice.count == 1);
        CHECK_FALSE(choice.fell_back);
    }
    SECTION("a width with no legal count is refused naming nf") {
        REQUIRE_THROWS_MATCHES(baud::choose_fingers(kit(), 742, 1, 2, row), ParameterError, MessageMatches(ContainsSubstring("nf")));
        REQUIRE_THROWS_MATCHES(baud::choose_fingers(kit(), row + kit().grid(), 1, 1, row), ParameterError, MessageMatches(ContainsSubstring("nf")));
    }
    SECTION("a width too tall for the row names the row height, and one at the row is drawn") {
        REQUIRE_THROWS_MATCHES(baud::choose_group_fingers(kit(), {{"MN", 2 * row + kit().grid(), 1, row}}, 2), ParameterError,
                               MessageMatches(Equals("nf: MN of w = 1.925 um is taller than its row, 0.960 um, in the most fingers it may take, 2")));
        CHECK(baud::choose_group_fingers(kit(), {{"MN", 2 * row, 1, row}}, 2).count == 2);
    }
}

TEST_CASE("a finger group takes the largest count legal for every device", "[primitives]") {
    const baud::Slice slice = baud::Slice::make(kit());
    const baud::FingerDevice nmos{"MN", 550, 1, slice.nmos_row()};
    const baud::FingerDevice pmos{"MP", 1000, 1, slice.pmos_row()};

    SECTION("0.55 um and 1.0 um at nf = 4 both take 2, in either order") {
        // 0.55 um splits on the grid in 1 or 2 only, while 1.0 um alone would take 4
        CHECK(baud::choose_fingers(kit(), 1000, 1, 4, slice.pmos_row()).count == 4);
        for (const auto& group : {std::vector<baud::FingerDevice>{nmos, pmos}, std::vector<baud::FingerDevice>{pmos, nmos}}) {
            const auto choice = baud::choose_group_fingers(kit(), group, 4);
            CHECK(choice.count == 2);
            CHECK(choice.fell_back);
        }
    }
    SECTION("a request met by every device does not fall back") {
        const auto choice = baud::choose_group_fingers(kit(), {nmos, pmos}, 2);
        CHECK(choice.count == 2);
        CHECK_FALSE(choice.fell_back);
    }
    SECTION("a very large request ends at the narrowest legal finger") {
        // 0.74 um takes at most 4 fingers of 0.185 um, Act.a being 0.15 um
        const auto choice = baud::choose_group_fingers(kit(), {{"MN", 740, 1, slice.nmos_row()}, {"MP", 1120, 1, slice.pmos_row()}}, 2147483647);
        CHECK(choice.count == 4);
    }
    SECTION("devices with different base counts are refused by name") {
        REQUIRE_THROWS_MATCHES(baud::choose_group_fingers(kit(), {nmos, {"MP4", 1000, 4, slice.pmos_row()}}, 1), ParameterError,
                               MessageMatches(ContainsSubstring("MN") && ContainsSubstring("MP4")));
    }
    SECTION("a group with no legal count names its devices") {
        REQUIRE_THROWS_MATCHES(baud::choose_group_fingers(kit(), {nmos, {"MX", 742, 1, slice.nmos_row()}}, 2), ParameterError,
                               MessageMatches(ContainsSubstring("nf") && ContainsSubstring("MX")));
    }
}

TEST_CASE("a contact column up to Metal2 carries Via1 and passes the own check", "[primitives]") {
    const baud::Tech& t = baud::tech();
    for (Coord length : {Coord(300), Coord(740), Coord(1040)}) {
        INFO("length " << length);
        baud::Cell cell;
        cell.add("Activ", {0, 0, 600, length});
        baud::contact_column(cell, t, "Activ", "Metal2", 300, 0, length, "S");
        CHECK_FALSE(cell.rects("Via1").empty());
        CHECK_FALSE(cell.rects("Metal2").empty());
        auto violations = baud::check_cell(cell, t);
        INFO(baud::describe(violations));
        CHECK(violations.empty());
    }
}

TEST_CASE("a contact column refuses a layer it does not draw and a span below one cut", "[primitives]") {
    const baud::Tech& t = baud::tech();
    baud::Cell cell;
    CHECK_THROWS_WITH(baud::contact_column(cell, t, "Metal1", "Metal2", 0, 0, 500, "S"), Catch::Matchers::ContainsSubstring("bottom layer Metal1"));
    CHECK_THROWS_WITH(baud::contact_column(cell, t, "Activ", "Metal3", 0, 0, 500, "S"), Catch::Matchers::ContainsSubstring("top layer Metal3"));
    CHECK_THROWS_WITH(baud::contact_column(cell, t, "Activ", "Metal1", 0, 0, 295, "S"), Catch::Matchers::ContainsSubstring("length"));
}

TEST_CASE("a series stack of three or four gates straps each inner net apart from the others", "[primitives]") {
    const int gates = GENERATE(3, 4);
    const int nf = GENERATE(2, 3);
    CAPTURE(gates, nf);
    std::vector<std::string> names = {"A", "B", "C", "E"};
    names.resize(gates);
    MosStack stack = series(nf * 300, nf, names);
    baud::Cell cell = baud::draw_stack(stack, kit());
    auto violations = baud::check_cell(cell, kit());
    INFO(baud::describe(violations));
    CHECK(violations.empty());

    // each inner net is one Metal2 bar, and no net's metal touches another's on either layer
    Chain c = stack.chain(kit());
    std::set<std::string> inner;
    for (const auto& node : c.nodes)
        if (node.net != "VSS" && node.net != "Y") inner.insert(node.net);
    REQUIRE(inner.size() == static_cast<std::size_t>(gates - 1));
    for (const std::string& layer : {"Metal1", "Metal2"}) {
        for (const auto& net : inner) {
            CAPTURE(layer, net);
            baud::Region mine, others;
            for (const auto& s : cell.shapes) {
                if (s.layer != layer) continue;
                if (s.net == net) mine.add(s.box);
                else others.add(s.box);
            }
            CHECK((mine & others).empty());
            if (layer == "Metal2") CHECK(mine.polygon_bounds().size() == 1);
        }
    }
}

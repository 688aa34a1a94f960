#include <catch2/catch_test_macros.hpp>
#include <catch2/generators/catch_generators.hpp>

#include <string>
#include <tuple>
#include <vector>

#include "check.hpp"
#include "slice.hpp"

using baud::Cell;
using baud::Coord;
using baud::Rect;

namespace {

const baud::Tech& kit() { return baud::tech(); }

// one grid step, the "5 nm past" of every failing case
Coord step() { return kit().grid(); }

Coord rule(const std::string& key) { return kit().rule(key); }

// the length that gives a shape of this width twice the minimum area, so that
// the area rule stays clean while another rule is tested
Coord roomy_length(Coord width, const std::string& area_key) {
    const double minimum = kit().value(area_key) * 1e6;
    return kit().snap_up(static_cast<Coord>(2.0 * minimum / static_cast<double>(width)) + 1);
}

struct Sides {
    Coord left, bottom, right, top;
};

Rect around(const Rect& r, Sides s) { return {r.x0 - s.left, r.y0 - s.bottom, r.x1 + s.right, r.y1 + s.top}; }

Rect bounds(const Rect& a, const Rect& b) {
    return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

// a rectangle on the grid whose area is exactly the rule, no narrower than the width rule
Rect exact_area(const std::string& width_key, const std::string& area_key) {
    const Coord area = static_cast<Coord>(kit().value(area_key) * 1e6 + 0.5);
    for (Coord w = rule(width_key); w <= area; w += step())
        if (area % w == 0 && kit().on_grid(area / w) && area / w >= w) return {0, 0, w, area / w};
    FAIL("no rectangle on the grid has the area of " << area_key);
    return {};
}

std::vector<baud::Violation> run(const Cell& cell) { return baud::check_cell(cell, kit()); }

void passes(const Cell& cell) {
    auto violations = run(cell);
    INFO(baud::describe(violations));
    CHECK(violations.empty());
}

void fails_only(const Cell& cell, const std::string& rule_name) {
    auto violations = run(cell);
    INFO(baud::describe(violations));
    REQUIRE_FALSE(violations.empty());
    for (const auto& v : violations) {
        CHECK(v.rule == rule_name);
        CHECK(v.message.find(rule_name) != std::string::npos);
    }
}

Cell with(const std::vector<std::pair<std::string, Rect>>& shapes) {
    Cell c;
    c.name = "probe";
    for (const auto& [layer, box] : shapes) c.add(layer, box);
    return c;
}

// a cut with Metal1 endcaps above and below, on Activ with room to the right
Cell contact_on_activ(const Rect& cut, Sides activ) {
    const Coord end = rule("M1_c1");
    const Coord metal_width = cut.width() + 2 * kit().enclosure("M1_c");
    const Coord tail = roomy_length(metal_width, "M1_d");
    Rect activ_box = around(cut, activ);
    activ_box.x1 += roomy_length(activ_box.height(), "Act_d");
    return with({{"Activ", activ_box},
                 {"Cont", cut},
                 {"Metal1", around(cut, {kit().enclosure("M1_c"), end, kit().enclosure("M1_c"), end + tail})}});
}

Rect square(Coord side) { return {0, 0, side, side}; }

Sides even(Coord side) { return {side, side, side, side}; }

// a width rule at the limit and one grid step below it, on a long strip
void width_case(const std::string& layer, const std::string& key, const std::string& name, const std::string& area_key) {
    INFO(name);
    const Coord w = rule(key);
    const Coord length = roomy_length(w - step(), area_key);

    passes(with({{layer, {0, 0, w, length}}}));
    fails_only(with({{layer, {0, 0, w - step(), length}}}), name);
}

void space_case(const std::string& layer, const std::string& key, const std::string& name, const std::string& width_key, const std::string& area_key) {
    INFO(name);
    const Coord s = rule(key);
    const Coord w = rule(width_key);
    const Rect left{0, 0, w, roomy_length(w, area_key)};

    passes(with({{layer, left}, {layer, left.moved(w + s, 0)}}));
    fails_only(with({{layer, left}, {layer, left.moved(w + s - step(), 0)}}), name);
}

void area_case(const std::string& layer, const std::string& width_key, const std::string& key, const std::string& name) {
    INFO(name);
    const Rect exact = exact_area(width_key, key);
    Rect short_box = exact;
    short_box.y1 -= step();

    passes(with({{layer, exact}}));
    fails_only(with({{layer, short_box}}), name);
}

// a cut on a GatPoly pad away from any Activ, Metal1 endcaps above and below
Cell contact_on_poly(const Rect& cut, Sides poly) {
    const Coord end = rule("M1_c1");
    const Coord tail = roomy_length(cut.width(), "M1_d");
    return with({{"GatPoly", around(cut, poly)},
                 {"Cont", cut},
                 {"Metal1", around(cut, {kit().enclosure("M1_c"), end, kit().enclosure("M1_c"), end + tail})}});
}

Cell via(const Rect& cut, const Rect& metal1, const Rect& metal2) {
    return with({{"Via1", cut}, {"Metal1", metal1}, {"Metal2", metal2}});
}

// Metal1 and Metal2 over a Via1 with their rules met and room for the area
Rect clean_metal1(const Rect& cut) {
    const Coord side = rule("V1_c");
    const Coord end = rule("V1_c1");
    return around(cut, {side, end, side, end + roomy_length(cut.width() + 2 * side, "M1_d")});
}

Rect clean_metal2(const Rect& cut) {
    const Coord side = rule("Mn_c");
    const Coord end = rule("Mn_c1");
    return around(cut, {side, end, side, end + roomy_length(cut.width() + 2 * side, "Mn_d")});
}

}

TEST_CASE("Activ width, space and area", "[check]") {
    width_case("Activ", "Act_a", "Act.a", "Act_d");
    space_case("Activ", "Act_b", "Act.b", "Act_a", "Act_d");
    area_case("Activ", "Act_a", "Act_d", "Act.d");
}

TEST_CASE("GatPoly width, space and area", "[check]") {
    width_case("GatPoly", "Gat_a", "Gat.a", "Gat_e");
    space_case("GatPoly", "Gat_b", "Gat.b", "Gat_a", "Gat_e");
    area_case("GatPoly", "Gat_a", "Gat_e", "Gat.e");
}

TEST_CASE("Metal1 width, space and area", "[check]") {
    width_case("Metal1", "M1_a", "M1.a", "M1_d");
    space_case("Metal1", "M1_b", "M1.b", "M1_a", "M1_d");
    area_case("Metal1", "M1_a", "M1_d", "M1.d");
}

TEST_CASE("Metal2 width, space and area", "[check]") {
    width_case("Metal2", "Mn_a", "M2.a", "Mn_d");
    space_case("Metal2", "Mn_b", "M2.b", "Mn_a", "Mn_d");
    area_case("Metal2", "Mn_a", "Mn_d", "M2.d");
}

TEST_CASE("a notch narrower than the space in one polygon fails", "[check]") {
    const Coord w = rule("M1_a");
    const Coord s = rule("M1_b");
    const Coord height = roomy_length(w, "M1_d");
    auto u_shape = [&](Coord notch) {
        return with({{"Metal1", {0, 0, w, height}},
                     {"Metal1", {w + notch, 0, 2 * w + notch, height}},
                     {"Metal1", {0, 0, 2 * w + notch, w}}});
    };

    passes(u_shape(s));
    fails_only(u_shape(s - step()), "M1.b");
}

TEST_CASE("corners closer than the space fail", "[check]") {
    // the kit measures space in the Euclidean metric, so two squares whose
    // corners face each other 0.1 um apart on both axes are 0.14 um apart
    const Coord s = rule("M1_b");
    const Coord side = roomy_length(rule("M1_a"), "M1_d");
    const Rect first = square(side);
    const Coord offset = s * 5 / 9 / step() * step();

    Cell near = with({{"Metal1", first}, {"Metal1", first.moved(side + offset, side + offset)}});
    REQUIRE(2 * offset * offset < s * s);
    fails_only(near, "M1.b");

    passes(with({{"Metal1", first}, {"Metal1", first.moved(side + s, side + s)}}));
}

TEST_CASE("two rectangles that merge into a wide shape do not fail width", "[check]") {
    const Coord w = rule("M1_a");
    const Coord half = kit().snap_up(w / 2);
    const Coord length = roomy_length(w, "M1_d");
    REQUIRE(half < w);
    REQUIRE(2 * half >= w);

    passes(with({{"Metal1", {0, 0, half, length}}, {"Metal1", {half, 0, 2 * half, length}}}));
    passes(with({{"Metal1", {0, 0, half, length}}, {"Metal1", {half - step(), 0, 2 * half, length}}}));
}

TEST_CASE("area is taken after merging", "[check]") {
    const Rect exact = exact_area("M1_a", "M1_d");
    const Coord lower_top = exact.y1 * 3 / 5 / step() * step();
    const Coord upper_bottom = exact.y1 * 2 / 5 / step() * step();
    const Rect lower{exact.x0, exact.y0, exact.x1, lower_top};
    const Rect upper{exact.x0, upper_bottom, exact.x1, exact.y1};
    const double minimum = kit().value("M1_d") * 1e6;
    REQUIRE(static_cast<double>(lower.area_nm2()) < minimum);
    REQUIRE(static_cast<double>(upper.area_nm2()) < minimum);

    SECTION("an overlapping pair whose union is at the limit passes") { passes(with({{"Metal1", lower}, {"Metal1", upper}})); }
    SECTION("an overlapping pair 5 nm short fails, the overlap counts once") {
        Rect short_upper = upper;
        short_upper.y1 -= step();
        fails_only(with({{"Metal1", lower}, {"Metal1", short_upper}}), "M1.d");
    }
    SECTION("an abutting pair at the limit passes") {
        Rect top = upper;
        top.y0 = lower.y1;
        passes(with({{"Metal1", lower}, {"Metal1", top}}));
    }
}

TEST_CASE("Cnt.a: a cut must be exactly the square size", "[check]") {
    const Coord a = rule("Cnt_a");
    const Sides activ = even(rule("Cnt_c"));

    passes(contact_on_activ(square(a), activ));
    fails_only(contact_on_activ({0, 0, a + step(), a}, activ), "Cnt.a");
    fails_only(contact_on_activ({0, 0, a, a - step()}, activ), "Cnt.a");
}

TEST_CASE("Cnt.b: space between cuts", "[check]") {
    const Coord a = rule("Cnt_a");
    const Coord c = rule("Cnt_c");
    auto pair = [&](Coord space) {
        const Rect lower = square(a);
        const Rect upper = lower.moved(0, a + space);
        Cell cell = contact_on_activ(lower, {c, c, c, c + a + space});
        cell.add("Cont", upper);
        cell.add("Metal1", around(bounds(lower, upper), {kit().enclosure("M1_c"), rule("M1_c1"), kit().enclosure("M1_c"), rule("M1_c1")}));
        return cell;
    };

    passes(pair(rule("Cnt_b")));
    fails_only(pair(rule("Cnt_b") - step()), "Cnt.b");
}

TEST_CASE("Cnt.c: Activ enclosure of a cut, on each side", "[check]") {
    const Coord c = rule("Cnt_c");
    const Rect cut = square(rule("Cnt_a"));
    const Coord wide = 3 * c;
    auto side = GENERATE(0, 1, 2, 3);
    auto sides = [&](Coord tight) {
        Sides s{wide, wide, wide, wide};
        if (side == 0) s.left = tight;
        if (side == 1) s.bottom = tight;
        if (side == 2) s.right = tight;
        if (side == 3) s.top = tight;
        return s;
    };
    auto cell_for = [&](Coord tight) {
        Cell cell = contact_on_activ(cut, {wide, wide, wide, wide});
        for (auto& shape : cell.shapes)
            if (shape.layer == "Activ") shape.box = around(cut, sides(tight));
        return cell;
    };
    CAPTURE(side);

    passes(cell_for(c));
    fails_only(cell_for(c - step()), "Cnt.c");
}

TEST_CASE("Cnt.d: GatPoly enclosure of a cut", "[check]") {
    const Coord d = rule("Cnt_d");
    const Rect cut = square(rule("Cnt_a"));
    const Coord tail = roomy_length(cut.width() + 2 * d, "Gat_e");

    passes(contact_on_poly(cut, {d, d, d, d + tail}));
    fails_only(contact_on_poly(cut, {d - step(), d, d + step(), d + tail}), "Cnt.d");
    fails_only(contact_on_poly(cut, {d, d - step(), d, d + tail}), "Cnt.d");
}

TEST_CASE("Cnt.e: a cut on GatPoly keeps its space to Activ", "[check]") {
    const Coord d = rule("Cnt_d");
    const Coord e = rule("Cnt_e");
    const Rect cut = square(rule("Cnt_a"));
    const Coord poly_tail = roomy_length(cut.width() + 2 * d, "Gat_e");
    const Coord activ_width = rule("Act_a");
    auto cell_for = [&](Coord space) {
        Cell cell = contact_on_poly(cut, {d, d, d, d + poly_tail});
        const Coord x0 = cut.x1 + space;
        cell.add("Activ", {x0, cut.y0, x0 + activ_width, cut.y0 + roomy_length(activ_width, "Act_d")});
        return cell;
    };

    passes(cell_for(e));
    fails_only(cell_for(e - step()), "Cnt.e");
}

TEST_CASE("Cnt.f: a cut on Activ keeps its space to GatPoly", "[check]") {
    const Coord f = rule("Cnt_f");
    const Coord c = rule("Cnt_c");
    const Coord l = rule("Gat_a");
    const Rect cut = square(rule("Cnt_a"));
    const Coord poly_length = roomy_length(l, "Gat_e");
    auto cell_for = [&](Coord space) {
        Cell cell = contact_on_activ(cut, {c, c, c, c});
        const Coord x0 = cut.x1 + space;
        cell.add("GatPoly", {x0, cut.y0 - poly_length, x0 + l, cut.y1 + poly_length});
        return cell;
    };

    passes(cell_for(f));
    fails_only(cell_for(f - step()), "Cnt.f");
}

TEST_CASE("Cnt.g: a cut outside Activ and GatPoly", "[check]") {
    const Coord c = rule("Cnt_c");
    const Rect cut = square(rule("Cnt_a"));

    passes(contact_on_activ(cut, {c, c, c, c}));

    SECTION("a cut on nothing fails") {
        Cell cell = contact_on_activ(cut, {c, c, c, c});
        for (auto& shape : cell.shapes)
            if (shape.layer == "Activ") shape.box = shape.box.moved(0, 10 * cut.height());
        fails_only(cell, "Cnt.g");
    }
    SECTION("a cut that only touches Activ fails") {
        Cell cell = contact_on_activ(cut, {c, c, c, c});
        for (auto& shape : cell.shapes)
            if (shape.layer == "Activ") shape.box = shape.box.moved(0, cut.y1 - shape.box.y0);
        fails_only(cell, "Cnt.g");
    }
}

TEST_CASE("Cnt.j: a cut on a gate", "[check]") {
    const Coord a = rule("Cnt_a");
    const Coord d = rule("Cnt_d");
    const Coord e = rule("Cnt_e");
    const Coord end = rule("M1_c1");
    const Coord activ_height = roomy_length(rule("Act_a"), "Act_d");
    const Rect activ{0, 0, 4 * a, activ_height};
    const Coord gate_x0 = a;
    const Coord poly_top = activ.y1 + e + a + d;
    const Rect gate{gate_x0, -rule("Gat_c"), gate_x0 + a + 2 * d, poly_top};
    auto cell_for = [&](Coord cut_y) {
        const Rect cut{gate_x0 + d, cut_y, gate_x0 + d + a, cut_y + a};
        const Coord tail = roomy_length(a, "M1_d");
        return with({{"Activ", activ},
                     {"GatPoly", gate},
                     {"Cont", cut},
                     {"Metal1", around(cut, {kit().enclosure("M1_c"), end + tail, kit().enclosure("M1_c"), end})}});
    };

    passes(cell_for(activ.y1 + e));
    fails_only(cell_for(activ.y1 - a - d), "Cnt.j");
}

TEST_CASE("M1.c and M1.c1: Metal1 enclosure of Cont", "[check]") {
    const Coord side = kit().enclosure("M1_c");
    const Coord end = rule("M1_c1");
    const Rect cut = square(rule("Cnt_a"));
    const Coord tail = roomy_length(cut.width(), "M1_d");
    auto cell_for = [&](Sides metal) {
        Cell cell = contact_on_activ(cut, even(rule("Cnt_c")));
        for (auto& shape : cell.shapes)
            if (shape.layer == "Metal1") shape.box = around(cut, metal);
        return cell;
    };

    SECTION("endcaps above and below pass") { passes(cell_for({side, end, side, end + tail})); }
    SECTION("endcaps left and right pass") { passes(cell_for({end, side, end + tail, side})); }
    SECTION("a side 5 nm short fails M1.c") { fails_only(cell_for({side - step(), end, side + step(), end + tail}), "M1.c"); }
    SECTION("an endcap 5 nm short fails M1.c1") { fails_only(cell_for({side, end - step(), side, end + tail}), "M1.c1"); }
    SECTION("an endcap 5 nm short on the other axis fails M1.c1") {
        fails_only(cell_for({end + tail, side, end - step(), side}), "M1.c1");
    }
}

TEST_CASE("V1.a: a Via1 must be exactly the square size", "[check]") {
    const Coord v = rule("V1_a");
    const Rect exact = square(v);
    const Rect wide{0, 0, v + step(), v};
    const Rect narrow{0, 0, v - step(), v};

    passes(via(exact, clean_metal1(exact), clean_metal2(exact)));
    fails_only(via(wide, clean_metal1(wide), clean_metal2(wide)), "V1.a");

    // Metal2 keeps its width rule over a narrow cut by a wider right side
    Rect metal2 = clean_metal2(narrow);
    metal2.x1 += step();
    fails_only(via(narrow, clean_metal1(narrow), metal2), "V1.a");
}

TEST_CASE("V1.b: space between Via1 cuts", "[check]") {
    const Rect lower = square(rule("V1_a"));
    auto pair = [&](Coord space) {
        const Rect upper = lower.moved(0, lower.height() + space);
        const Rect both = bounds(lower, upper);
        Cell cell = via(lower, clean_metal1(both), clean_metal2(both));
        cell.add("Via1", upper);
        return cell;
    };

    passes(pair(rule("V1_b")));
    fails_only(pair(rule("V1_b") - step()), "V1.b");
}

TEST_CASE("V1.c and V1.c1: Metal1 enclosure of Via1", "[check]") {
    const Rect cut = square(rule("V1_a"));
    const Coord side = rule("V1_c");
    const Coord end = rule("V1_c1");
    const Coord tail = roomy_length(cut.width(), "M1_d");
    const Rect metal2 = clean_metal2(cut);
    auto cell_for = [&](Sides metal1) { return via(cut, around(cut, metal1), metal2); };

    SECTION("endcaps above and below pass") { passes(cell_for({side, end, side, end + tail})); }
    SECTION("endcaps left and right pass") { passes(cell_for({end, side, end + tail, side})); }
    SECTION("a side 5 nm short fails V1.c") { fails_only(cell_for({side - step(), end, side + step(), end + tail}), "V1.c"); }
    SECTION("an endcap 5 nm short fails V1.c1") { fails_only(cell_for({side, end - step(), side, end + tail}), "V1.c1"); }
    SECTION("an endcap 5 nm short on the other axis fails V1.c1") { fails_only(cell_for({end + tail, side, end - step(), side}), "V1.c1"); }
}

TEST_CASE("M2.c and M2.c1: Metal2 enclosure of Via1", "[check]") {
    const Rect cut = square(rule("V1_a"));
    const Coord side = rule("Mn_c");
    const Coord end = rule("Mn_c1");
    const Coord tail = roomy_length(cut.width(), "Mn_d");
    const Rect metal1 = clean_metal1(cut);
    auto cell_for = [&](Sides metal2) { return via(cut, metal1, around(cut, metal2)); };

    SECTION("endcaps above and below pass") { passes(cell_for({side, end, side, end + tail})); }
    SECTION("endcaps left and right pass") { passes(cell_for({end, side, end + tail, side})); }
    SECTION("a side 5 nm short fails M2.c") { fails_only(cell_for({side - step(), end, side + step(), end + tail}), "M2.c"); }
    SECTION("an endcap 5 nm short fails M2.c1") { fails_only(cell_for({side, end - step(), side, end + tail}), "M2.c1"); }
    SECTION("an endcap 5 nm short on the other axis fails M2.c1") { fails_only(cell_for({end + tail, side, end - step(), side}), "M2.c1"); }
}

// a row cell of three sites holding one Metal2 pin shape of the least area
Cell row_with_metal2(Coord y0) {
    const baud::Slice s = baud::Slice::make(kit());
    Cell cell = baud::start_cell("probe", 3, kit(), s);
    cell.add("Metal2", {620, y0, 820, y0 + 720}, "A");
    return cell;
}

TEST_CASE("row cell Metal2 keeps 0.36 um from both rail centre lines", "[check]") {
    SECTION("0.36 um above the VSS rail centre is drawn") { passes(row_with_metal2(360)); }
    SECTION("0.355 um above the VSS rail centre is refused") {
        fails_only(row_with_metal2(355), "keep-out");
        CHECK(baud::describe(run(row_with_metal2(355))) ==
              "Metal2 of A keep-out below 0.360 um from the VSS rail centre at (0.620, 0.355)-(0.820, 1.075)\n");
    }
    SECTION("0.36 um below the VDD rail centre is drawn") { passes(row_with_metal2(3780 - 360 - 720)); }
    SECTION("0.355 um below the VDD rail centre is refused") {
        fails_only(row_with_metal2(3780 - 355 - 720), "keep-out");
        CHECK(baud::describe(run(row_with_metal2(3780 - 355 - 720))) ==
              "Metal2 of A keep-out below 0.360 um from the VDD rail centre at (0.620, 2.705)-(0.820, 3.425)\n");
    }
    SECTION("a shape across the VSS rail centre is refused") { fails_only(row_with_metal2(-360), "keep-out"); }
    SECTION("a shape beyond the VDD rail centre, inside the keep-out, is refused") { fails_only(row_with_metal2(3780 + 355), "keep-out"); }
}

TEST_CASE("Metal2 near y = 0 of a cell without the template's boundary is not judged by the keep-out", "[check]") {
    passes(with({{"Metal2", {620, 0, 820, 720}}}));
}

TEST_CASE("every edge lies on the 5 nm grid", "[check]") {
    REQUIRE(kit().grid() == 5);
    const Coord w = rule("M1_a");
    const Rect strip{0, 0, w, roomy_length(w, "M1_d")};

    passes(with({{"Metal1", strip.moved(kit().grid(), kit().grid())}}));
    fails_only(with({{"Metal1", strip.moved(1, 0)}}), "grid");
    fails_only(with({{"Metal1", strip.moved(0, 2)}}), "grid");
}

TEST_CASE("M1.e and M2.e: space beside a wide line over a long run", "[check]") {
    for (auto [layer, prefix, name] : {std::tuple<std::string, std::string, std::string>{"Metal1", "M1_", "M1.e"}, {"Metal2", "Mn_", "M2.e"}}) {
        INFO(layer);
        const Coord wide = rule(prefix + "e_w") + step();
        const Coord run = rule(prefix + "e_cr");
        const Coord space = rule(prefix + "e");
        const Coord thin = rule(prefix == "M1_" ? "M1_a" : "Mn_a");
        const Rect rail{0, 0, 3 * run, wide};
        auto strap = [&](Coord gap, Coord length) { return Rect{0, wide + gap, length, wide + gap + thin}; };

        SECTION("at the wide space over a long run passes") { passes(with({{layer, rail}, {layer, strap(space, run + step())}})); }
        SECTION("5 nm closer over a long run fails") { fails_only(with({{layer, rail}, {layer, strap(space - step(), run + step())}}), name); }
        SECTION("a run of exactly the limit needs only the plain space") {
            passes(with({{layer, rail}, {layer, strap(rule(prefix == "M1_" ? "M1_b" : "Mn_b"), run)}}));
        }
        SECTION("a line exactly at the width limit is not wide") {
            passes(with({{layer, {0, 0, 3 * run, wide - step()}}, {layer, {0, wide - step() + rule(prefix == "M1_" ? "M1_b" : "Mn_b"), run + step(), wide - step() + rule(prefix == "M1_" ? "M1_b" : "Mn_b") + thin}}}));
        }
    }
}

// A listed miss: the wide-line check measures the run between single
// rectangles of the merged shapes, so a run split by a side branch of the
// thin line can go unseen. The cells keep their straps straight.
TEST_CASE("M1.e over a run split by a side branch", "[check][!mayfail]") {
    const Coord wide = rule("M1_e_w") + step();
    const Coord run = rule("M1_e_cr");
    const Coord gap = rule("M1_e") - step();
    const Coord thin = rule("M1_a");
    const Coord x = wide + gap;
    Cell cell = with({{"Metal1", {0, 0, wide, 3 * run}},
                      {"Metal1", {x, 0, x + thin, run + 10 * step()}},
                      {"Metal1", {x, run / 2, x + 3 * thin, run / 2 + thin}}});
    fails_only(cell, "M1.e");
}

TEST_CASE("a piece of one layer that joins two named nets is a short", "[check]") {
    const Coord w = rule("M1_a");
    const Coord length = roomy_length(w, "M1_d");
    const std::string layer = GENERATE("Metal1", "Metal2", "GatPoly");
    const Coord width = layer == std::string("Metal2") ? rule("Mn_a") : layer == std::string("GatPoly") ? rule("Gat_a") : w;
    const Coord long_enough = layer == std::string("Metal1") ? length : roomy_length(width, layer == std::string("Metal2") ? "Mn_d" : "Gat_e");
    CAPTURE(layer);
    auto shorts = [](const Cell& c) {
        int n = 0;
        for (const auto& v : baud::check_cell(c, kit())) n += v.rule == "short";
        return n;
    };

    SECTION("overlapping shapes of two nets, in either order") {
        const std::string first = GENERATE("A", "B");
        const std::string second = first == "A" ? "B" : "A";
        Cell c;
        c.add(layer, {0, 0, width, long_enough}, first);
        c.add(layer, {0, long_enough - width, long_enough, long_enough}, second);
        CHECK(shorts(c) == 1);
    }
    SECTION("shapes of two nets that only touch") {
        Cell c;
        c.add(layer, {0, 0, width, long_enough}, "A");
        c.add(layer, {width, 0, 2 * width, long_enough}, "B");
        CHECK(shorts(c) == 1);
    }
    SECTION("an unnamed shape that bridges two nets") {
        Cell c;
        c.add(layer, {0, 0, width, long_enough}, "A");
        c.add(layer, {3 * width, 0, 4 * width, long_enough}, "B");
        c.add(layer, {0, 0, 4 * width, width});
        CHECK(shorts(c) == 1);
    }
    SECTION("one net in several shapes, and two nets apart") {
        Cell c;
        c.add(layer, {0, 0, width, long_enough}, "A");
        c.add(layer, {0, 0, long_enough, width}, "A");
        c.add(layer, {0, 0, long_enough, width});
        c.add(layer, {long_enough + 10 * width, 0, long_enough + 11 * width, long_enough}, "B");
        CHECK(shorts(c) == 0);
    }
}

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <iostream>

#include "check.hpp"
#include "gds.hpp"
#include "rows.hpp"
#include "cells.hpp"

using namespace baud;

TEST_CASE("scratch inverter", "[rows][scratch]") {
    Rows cell("INV_X1", tech(), 1);
    cell.nmos("VSS A Y");
    cell.pmos("VDD A Y");
    cell.channel("A", Channel::band);
    cell.channel("Y", Channel::band);
    cell.pin("A", Direction::input);
    cell.pin("Y", Direction::output);
    Cell c = cell.draw();
    auto v = check_cell(c, tech());
    std::cout << describe(v) << "\n";
    for (auto& n : c.notes) std::cout << n << "\n";
    std::cout << "width " << c.width << "\n";
    write_gds(c, tech(), "/tmp/rows_inv.gds");
}

TEST_CASE("scratch dffr", "[rows][scratch2]") {
    try {
        Cell c = generate("DFFR_X1", 1, tech());
        auto v = check_cell(c, tech());
        std::cout << describe(v) << "\n";
        for (auto& n : c.notes) std::cout << n << "\n";
        std::cout << "width " << c.width << "\n";
        write_gds(c, tech(), "/tmp/dffr/DFFR_X1.gds");
    } catch (const std::exception& e) {
        std::cout << "ERROR " << e.what() << "\n";
    }
}

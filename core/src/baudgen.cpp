#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "cells.hpp"
#include "check.hpp"
#include "gds.hpp"
#include "lef.hpp"
#include "primitives.hpp"
#include "slice.hpp"

namespace {

int usage() {
    std::cerr << "usage: baudgen cell NAME [--nf K] [--shapes FILE] [-o DIR]\n"
                 "       baudgen site -o DIR\n"
                 "       baudgen list\n";
    return 2;
}

int parse_nf(const std::string& text) {
    std::size_t used = 0;
    int value = 0;
    try {
        value = std::stoi(text, &used);
    } catch (const std::exception&) {
        throw baud::ParameterError("nf: '" + text + "' is not a whole number");
    }
    if (used != text.size()) throw baud::ParameterError("nf: '" + text + "' is not a whole number");
    return value;
}

}

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty()) return usage();

    try {
        if (args[0] == "list") {
            for (const auto& [name, generator] : baud::cell_registry()) std::cout << name << "\n";
            return 0;
        }
        if (args[0] == "site") {
            if (args.size() != 3 || args[1] != "-o") return usage();
            baud::Slice slice = baud::Slice::make(baud::tech());
            std::filesystem::create_directories(args[2]);
            baud::write_site_lef(slice, "baudgen site", args[2] + "/site.lef");
            return 0;
        }
        if (args[0] != "cell" || args.size() < 2) return usage();

        std::string name = args[1];
        int nf = 1;
        std::string dir = ".";
        std::string shapes;
        for (std::size_t i = 2; i < args.size(); ++i) {
            if (args[i] == "--nf" && i + 1 < args.size()) nf = parse_nf(args[++i]);
            else if (args[i] == "-o" && i + 1 < args.size()) dir = args[++i];
            else if (args[i] == "--shapes" && i + 1 < args.size()) shapes = args[++i];
            else return usage();
        }

        const baud::Tech& t = baud::tech();
        baud::Cell cell = baud::generate(name, nf, t);
        auto violations = baud::check_cell(cell, t);
        if (!violations.empty()) {
            std::cerr << "baudgen: " << name << " at nf = " << nf << " fails the own check, nothing written\n"
                      << baud::describe(violations);
            return 1;
        }

        // every file goes to a temporary name first, so that a failure leaves nothing behind
        const bool made_dir = !std::filesystem::exists(dir);
        std::filesystem::create_directories(dir);
        const std::string command = "baudgen cell " + name + " --nf " + std::to_string(nf);
        std::vector<std::pair<std::string, std::string>> files{{dir + "/" + name + ".gds", ""}, {dir + "/" + name + ".lef", ""}};
        if (!shapes.empty()) files.push_back({shapes, ""});
        for (auto& f : files) f.second = f.first + ".partial";
        try {
            baud::write_gds(cell, t, files[0].second);
            baud::write_lef(cell, command, files[1].second);
            if (!shapes.empty()) {
                std::ofstream out(files[2].second);
                for (const auto& shape : cell.shapes) {
                    auto n = t.layer(shape.layer, shape.purpose);
                    out << n.layer << "/" << n.datatype << " " << shape.box.x0 << " " << shape.box.y0 << " " << shape.box.x1 << " " << shape.box.y1 << "\n";
                }
                for (const auto& label : cell.labels) {
                    auto n = t.layer(label.layer, label.purpose);
                    out << n.layer << "/" << n.datatype << " text " << label.x << " " << label.y << " " << label.text << "\n";
                }
                out.close();
                if (!out) throw std::runtime_error("cannot write " + shapes);
            }
            for (const auto& f : files) std::filesystem::rename(f.second, f.first);
        } catch (...) {
            std::error_code ignored;
            for (const auto& f : files) std::filesystem::remove(f.second, ignored);
            if (made_dir && std::filesystem::is_empty(dir, ignored)) std::filesystem::remove(dir, ignored);
            throw;
        }
        for (const auto& note : cell.notes) std::cout << note << "\n";
        std::cout << name << " nf=" << nf << ": " << cell.width / 1000.0 << " x " << cell.height / 1000.0 << " um, own check clean\n";
        return 0;
    } catch (const baud::TechError& e) {
        std::cerr << "baudgen: kit: " << e.what() << "\n";
        return 1;
    } catch (const baud::ParameterError& e) {
        std::cerr << "baudgen: " << e.what() << "\n";
        return 1;
    } catch (const std::exception& e) {
        std::cerr << "baudgen: " << e.what() << "\n";
        return 1;
    }
}

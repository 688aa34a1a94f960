#include "cells.hpp"
#include "rows.hpp"

namespace baud {

namespace {

// The line above the PMOS row carries CLK, m, RESET_B and s in turn, so cn
// cannot cross from the master to the slave, and the slave has a clock
// inverter of its own for cn2.
Cell build_dffr(const Tech& t, int nf) {
    Rows cell("DFFR_X1", t, nf);
    cell.finger_limit(1, "its mirrored form leaves the inner node x4 without a channel, and no other arrangement is declared");

    // master clock inverter
    cell.nmos("VSS CLK/below/above/band cn");
    cell.pmos("VDD CLK cn");
    cell.diffusion_break();

    // input gate, the m tab, master keeper and NAND
    cell.nmos("D cn/vss m . m CLK/below x4 mb VSS RESET_B/vss x1 m/above mb m/above x2 RESET_B/vss/above VSS");
    cell.pmos("D CLK/above m ~m/above/band m cn/vdd x3 mb VDD RESET_B mb m VDD ~m/above - ~RESET_B/above -");

    // slave clock inverter and its tab
    cell.nmos("VSS CLK/below cn2 ~cn2/vss -");
    cell.pmos("VDD CLK cn2 ~cn2/vdd -");
    cell.diffusion_break();

    // master-to-slave gate, slave keeper and inverters
    cell.nmos("mb CLK/below s cn2/vss x7 RESET_B/above x6 sf/below VSS s/band/above sf ~sf/below/band -");
    cell.pmos("mb cn2/vdd s . VDD RESET_B s sf VDD s sf . -");
    cell.diffusion_break();

    // output inverter
    cell.nmos("VSS s/above Q");
    cell.pmos("VDD s Q");

    cell.channel("cn", Channel::band);
    cell.channel("cn", Channel::vss);
    cell.channel("cn", Channel::vdd);
    cell.channel("cn2", Channel::vss);
    cell.channel("cn2", Channel::vdd);
    for (const char* net : {"D", "m", "mb", "s", "sf", "Q"}) cell.channel(net, Channel::band);

    cell.pin("D", Direction::input);
    cell.pin("CLK", Direction::input);
    cell.pin("RESET_B", Direction::input);
    cell.pin("Q", Direction::output);
    return cell.draw();
}

const Register dffr_x1("DFFR_X1", build_dffr);

}

}

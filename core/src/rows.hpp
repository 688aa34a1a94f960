#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry.hpp"
#include "reference.hpp"
#include "slice.hpp"

namespace baud {

enum class Stand { band, rail };
// band, the two rail-side channels, and the two inner channels that open
// between the band and devices standing against the rail
enum class Channel { band, vss, vdd, nmos, pmos };

// A cell drawn from a stick diagram. Each nmos() and pmos() call adds a run of
// tokens to its row: diffusion nets and gate nets in turn, left to right. A gate
// token "." leaves that row empty at the column, "~NET" lets the poly of NET pass
// through the row without a device, and "|" between two diffusion nets breaks
// the row's diffusion. Gate columns are shared by both rows, so the rows of one
// stretch must hold the same number of gate tokens; diffusion_break() ends it.
// A gate token says where its poly goes: "_" to the line below the NMOS row,
// "^" to the line above the PMOS row, "@band", "@vss" or "@vdd" to a contact in
// that channel. A gate with no mark takes a contact in the band.
class Rows {
public:
    Rows(std::string name, const Tech& t, int nf);

    void nmos(const std::string& run, Stand stand = Stand::band);
    void pmos(const std::string& run, Stand stand = Stand::band);
    void diffusion_break();

    // the Metal1 channels that the diffusion of a net reaches
    void channel(const std::string& net, Channel channel);
    void pin(const std::string& net, Direction direction);

    // the finger count each group of devices takes at the requested nf
    struct Group {
        std::vector<std::string> devices;
        int fingers = 1;
        bool fell_back = false;
    };
    std::vector<Group> groups() const;

    Cell draw() const;

    // why any part is drawn apart from the declaration, kept in the cell notes
    std::string hand_drawn;

private:
    struct Token {
        std::string net;
        Stand stand = Stand::band;
    };
    struct Run {
        std::vector<std::string> tokens;
        Stand stand = Stand::band;
    };
    struct Stretch {
        std::vector<Run> nmos, pmos;
    };

    std::string name_;
    const Tech& tech_;
    int nf_;
    std::vector<Stretch> stretches_;
    std::map<std::string, std::vector<Channel>> channels_;
    std::vector<std::pair<std::string, Direction>> pins_;

    friend struct RowsLayout;
};

}

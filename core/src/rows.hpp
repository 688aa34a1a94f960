#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "geometry.hpp"
#include "reference.hpp"
#include "slice.hpp"

namespace baud {

enum class Stand { band, rail };
// the band between the rows and the two rail-side channels
enum class Channel { band, vss, vdd };

// A cell drawn from a stick diagram. Each nmos() and pmos() call adds a run of
// tokens to its row: diffusion nets and gate nets in turn, left to right. A gate
// token "." leaves that row empty at the column, "~NET" lets the poly of NET pass
// through the row without a device, and "|" between two diffusion nets breaks
// the row's diffusion. Gate columns are shared by both rows, so the rows of one
// stretch must hold the same number of gate tokens; diffusion_break() ends it.
// Marks after a gate net say where its poly goes: "/below" and "/above" to
// the poly lines, "/band", "/vss" and "/vdd" to a contact in that channel. A
// gate with no mark takes a contact in the band.
class Rows {
public:
    Rows(std::string name, const Tech& t, int nf);
    // a cell whose reference CDL and description are given as text rather than built in
    Rows(std::string name, const Tech& t, int nf, const std::string& cdl, const std::string& description);

    void nmos(const std::string& run, Stand stand = Stand::band);
    void pmos(const std::string& run, Stand stand = Stand::band);
    void diffusion_break();

    // the Metal1 channels that the diffusion of a net reaches
    void channel(const std::string& net, Channel channel);
    void pin(const std::string& net, Direction direction);

    // Draw no group with more fingers than this, for the written reason. A
    // finger count that needs another arrangement is declared, or capped here.
    void finger_limit(int fingers, const std::string& reason);

    // the finger count each group of devices takes at the requested nf
    struct Group {
        std::vector<std::string> devices;
        int fingers = 1;
        bool fell_back = false;
        bool held = false;  // by finger_limit
    };
    std::vector<Group> groups() const;

    Cell draw() const;

private:
    struct Run {
        std::vector<std::string> tokens;
        Stand stand = Stand::band;
    };
    struct Stretch {
        std::vector<Run> nmos, pmos;
    };

    const Reference& reference() const;
    // the count a group of this base count is asked for, after the finger limit
    int request(int base) const;
    void check_reference() const;
    void check_pins() const;

    std::string name_;
    const Tech& tech_;
    int nf_;
    std::shared_ptr<Reference> own_reference_;
    int finger_limit_ = 0;
    std::string finger_reason_;
    std::vector<Stretch> stretches_;
    std::map<std::string, std::vector<Channel>> channels_;
    std::vector<std::pair<std::string, Direction>> pins_;

    friend struct RowsLayout;
};

}

#include "rows.hpp"

#include <algorithm>
#include <array>
#include <cstdio>
#include <functional>
#include <numeric>
#include <set>
#include <sstream>

namespace baud {

namespace {

const std::string none = "-";

bool is_gate_net(const std::string& token) { return token != "." && token[0] != '~'; }

// the net of a gate token, without "~" and the marks after "/"
std::string gate_net(const std::string& token) {
    const std::size_t start = token[0] == '~' ? 1 : 0;
    return token.substr(start, token.find('/') == std::string::npos ? std::string::npos : token.find('/') - start);
}

std::vector<std::string> marks(const std::string& token) {
    std::vector<std::string> result;
    std::size_t at = token.find('/');
    while (at != std::string::npos) {
        const std::size_t next = token.find('/', at + 1);
        result.push_back(token.substr(at + 1, next == std::string::npos ? std::string::npos : next - at - 1));
        at = next;
    }
    return result;
}

std::vector<std::string> split(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> tokens;
    std::string token;
    while (in >> token) tokens.push_back(token);
    return tokens;
}

const char* row_name(int row) { return row == 0 ? "NMOS" : "PMOS"; }
std::string direction_name(Direction d) { return d == Direction::input ? "an input" : d == Direction::output ? "an output" : "an inout"; }
const char* channel_name(Channel c) {
    static const char* names[] = {"band", "VSS-side channel", "VDD-side channel"};
    return names[static_cast<int>(c)];
}

// items of the three Metal1 channels, then the two poly lines
constexpr int metal_channels = 3, below_line = 3, above_line = 4, all_channels = 5;
const char* side_name(int side) { return side == 0 ? "poly line below the NMOS row" : "poly line above the PMOS row"; }

}

Rows::Rows(std::string name, const Tech& t, int nf) : name_(std::move(name)), tech_(t), nf_(nf) {
    if (nf < 1) throw ParameterError("nf = " + std::to_string(nf) + " must be at least 1");
    stretches_.emplace_back();
}

Rows::Rows(std::string name, const Tech& t, int nf, const std::string& cdl, const std::string& description) : Rows(std::move(name), t, nf) {
    own_reference_ = std::make_shared<Reference>(parse_reference(name_, cdl, description));
}

const Reference& Rows::reference() const { return own_reference_ ? *own_reference_ : baud::reference(name_); }

int Rows::request(int base) const { return finger_limit_ > 0 ? std::min(nf_, std::max(1, finger_limit_ / base)) : nf_; }

// The rail-side channels and the poly lines beside the rows are placed for gates
// of Gat.a, the length of every device in the library, so the rows draw no other.
void Rows::check_reference() const {
    const Coord gate = tech_.rule("Gat_a");
    const Slice s = Slice::make(tech_);
    for (const auto& d : reference().devices) {
        if (d.l != gate)
            throw ParameterError(name_ + ": " + d.name + " has L = " + um(d.l) + " um, and the rows draw every gate at Gat.a, " + um(gate) + " um");

        // the thinnest finger that any count may give
        const int request = this->request(d.base);
        const long long most = static_cast<long long>(d.base) * request;
        const bool nmos = d.kind == "sg13_lv_nmos";
        const Coord row = nmos ? s.nmos_row() : s.pmos_row();
        if ((d.w - 1) / most + 1 > row)
            throw ParameterError(name_ + ": " + d.name + " of w = " + um(d.w) + " um is taller than the " + (nmos ? "NMOS" : "PMOS") + " row, " + um(row) +
                                 " um, in the most fingers it may take, " + std::to_string(most) + " (nf " + std::to_string(request) + " x base " +
                                 std::to_string(d.base) + (request < nf_ ? ", held by the finger limit" : "") + ")");
    }
}

// the declared pins are the pins of the description, with its directions
void Rows::check_pins() const {
    const Reference& reference = this->reference();
    for (const auto& [net, direction] : pins_) {
        const ReferencePin* described = reference.pin(net);
        if (!described) throw ParameterError(name_ + ": pin " + net + " is not a port of " + name_ + ".cdl");
        if (described->direction != direction)
            throw ParameterError(name_ + ": pin " + net + " is declared " + direction_name(direction) + ", and " + name_ + ".toml gives " +
                                 direction_name(described->direction));
    }
    for (const auto& described : reference.pins) {
        const bool declared = std::any_of(pins_.begin(), pins_.end(), [&](const auto& pin) { return pin.first == described.name; });
        if (!declared)
            throw ParameterError(name_ + ": port " + described.name + ", " + direction_name(described.direction) + " in " + name_ + ".toml, has no pin");
    }
}

void Rows::nmos(const std::string& run, Stand stand) { stretches_.back().nmos.push_back({split(run), stand}); }
void Rows::pmos(const std::string& run, Stand stand) { stretches_.back().pmos.push_back({split(run), stand}); }
void Rows::diffusion_break() { stretches_.emplace_back(); }

void Rows::channel(const std::string& net, Channel c) {
    auto& list = channels_[net];
    if (std::find(list.begin(), list.end(), c) != list.end())
        throw ParameterError(name_ + ": net " + net + " is given the " + channel_name(c) + " twice");
    list.push_back(c);
}

void Rows::pin(const std::string& net, Direction direction) {
    if (is_supply(net)) throw ParameterError(name_ + ": pin " + net + " is a supply, whose pin is its rail");
    for (const auto& [declared, ignored] : pins_)
        if (declared == net) throw ParameterError(name_ + ": pin " + net + " is declared twice");
    pins_.push_back({net, direction});
}

void Rows::finger_limit(int fingers, const std::string& reason) {
    if (fingers < 1) throw ParameterError(name_ + ": a finger limit of " + std::to_string(fingers) + " must be at least 1");
    if (reason.empty()) throw ParameterError(name_ + ": a finger limit needs its reason");
    finger_limit_ = fingers;
    finger_reason_ = reason;
}

// The layout of a declaration: columns, the diffusion between them, the devices
// matched to the reference, and the channel items that fix the spacing.
struct RowsLayout {
    const Rows& rows;
    const Tech& t;
    Slice s;

    // per column and row: the gate token, and the device matched to it
    struct Column {
        std::string gate[2];
        int device[2] = {-1, -1};
    };
    // per gap and row: the net ending the island on the left and the one starting the island on the right
    struct Gap {
        std::string left[2], right[2];
        bool broken[2] = {false, false};
        Coord lead = 0, middle = 0, trail = 0;
        Coord extra_lead = 0, extra_middle = 0, extra_trail = 0;
    };
    struct Placed {
        std::string kind, gate, left, right, name, where;
        int row = 0, column = 0;
        Stand stand = Stand::band;
        Coord w = 0, l = 0;
        Coord y0 = 0, y1 = 0;
        int group = 0;
    };

    std::vector<Column> columns;
    std::vector<Gap> gaps;
    std::vector<Placed> devices;
    std::vector<int> group_fingers, group_base;
    std::vector<bool> group_held;
    std::vector<std::vector<int>> group_members;
    std::vector<std::pair<int, int>> stretch_columns;
    Coord l = 0;

    RowsLayout(const Rows& r, const Tech& tech) : rows(r), t(tech), s(Slice::make(tech)) {}

    std::string where(int row, int column) const {
        return std::string(row_name(row)) + " row, column " + std::to_string(column + 1);
    }
    std::string fail(const std::string& text) const { return rows.name_ + ": " + text; }

    // parse
    void read() {
        for (std::size_t k = 0; k < rows.stretches_.size(); ++k) {
            const auto& stretch = rows.stretches_[k];
            if (stretch.nmos.empty() && stretch.pmos.empty()) continue;
            std::vector<std::string> tokens[2];
            std::vector<Stand> stands[2];
            for (int row = 0; row < 2; ++row) {
                for (const auto& run : row == 0 ? stretch.nmos : stretch.pmos) {
                    if (run.tokens.empty()) throw ParameterError(fail(std::string("an empty ") + row_name(row) + " run"));
                    bool joined = !tokens[row].empty() && tokens[row].back() == run.tokens.front();
                    if (!tokens[row].empty() && !joined) {
                        tokens[row].push_back("|");
                        stands[row].push_back(run.stand);
                    }
                    for (std::size_t i = joined ? 1 : 0; i < run.tokens.size(); ++i) {
                        tokens[row].push_back(run.tokens[i]);
                        stands[row].push_back(run.stand);
                    }
                }
            }
            std::vector<std::string> gate[2];
            std::vector<std::array<std::string, 3>> between[2];
            std::vector<Stand> gate_stand[2];
            for (int row = 0; row < 2; ++row) {
                // diffusion, gate, diffusion ... with "|" between two diffusion nets
                std::array<std::string, 3> pending{"", "", ""};
                bool want_diffusion = true;
                for (std::size_t i = 0; i < tokens[row].size(); ++i) {
                    const std::string& token = tokens[row][i];
                    if (token == "|") {
                        if (want_diffusion || pending[2] == "|")
                            throw ParameterError(fail(std::string(row_name(row)) + " row: '|' must stand between two diffusion nets"));
                        pending[1] = pending[0];
                        pending[2] = "|";
                        want_diffusion = true;
                        continue;
                    }
                    if (want_diffusion) {
                        if (pending[2] == "|") pending = {pending[1], token, "|"};
                        else pending = {token, token, ""};
                        want_diffusion = false;
                    } else {
                        between[row].push_back(pending);
                        gate[row].push_back(token);
                        gate_stand[row].push_back(stands[row][i]);
                        want_diffusion = true;
                        pending = {"", "", ""};
                    }
                }
                if (want_diffusion) throw ParameterError(fail(std::string(row_name(row)) + " row ends on a gate or a '|'"));
                between[row].push_back(pending);
            }
            if (gate[0].size() != gate[1].size())
                throw ParameterError(fail("stretch " + std::to_string(k + 1) + " has " + std::to_string(gate[0].size()) + " NMOS and " +
                                          std::to_string(gate[1].size()) + " PMOS gate columns"));

            const std::size_t first = columns.size();
            for (std::size_t g = 0; g <= gate[0].size(); ++g) {
                Gap gap;
                for (int row = 0; row < 2; ++row) {
                    const auto& b = between[row][g];
                    // between[...] holds {left island end, right island start, marker}
                    if (b[2] == "|") {
                        gap.left[row] = b[0];
                        gap.right[row] = b[1];
                        gap.broken[row] = true;
                    } else {
                        gap.left[row] = gap.right[row] = b[0];
                    }
                }
                if (g == 0 && !gaps.empty()) {
                    // a diffusion break between stretches
                    Gap& last = gaps.back();
                    for (int row = 0; row < 2; ++row) {
                        last.right[row] = gap.right[row];
                        last.broken[row] = true;
                    }
                } else {
                    if (g == 0)
                        for (int row = 0; row < 2; ++row) {
                            gap.left[row] = none;
                            gap.broken[row] = true;
                        }
                    gaps.push_back(gap);
                }
                if (g < gate[0].size()) {
                    Column c;
                    for (int row = 0; row < 2; ++row) c.gate[row] = gate[row][g];
                    columns.push_back(c);
                    for (int row = 0; row < 2; ++row)
                        if (is_gate_net(c.gate[row])) {
                            Placed d;
                            d.kind = row == 0 ? "sg13_lv_nmos" : "sg13_lv_pmos";
                            d.gate = gate_net(c.gate[row]);
                            d.row = row;
                            d.column = static_cast<int>(columns.size() - 1);
                            d.stand = gate_stand[row][g];
                            devices.push_back(d);
                            columns.back().device[row] = static_cast<int>(devices.size() - 1);
                        }
                }
            }
            stretch_columns.push_back({static_cast<int>(first), static_cast<int>(columns.size())});
        }
        if (columns.empty()) throw ParameterError(fail("the declaration has no gate columns"));
        for (int row = 0; row < 2; ++row) {
            gaps.back().right[row] = none;
            gaps.back().broken[row] = true;
        }

        // diffusion nets of each device, and "-" only beside an empty place
        for (auto& d : devices) {
            d.left = gaps[d.column].right[d.row];
            d.right = gaps[d.column + 1].left[d.row];
            if (d.left == none || d.left.empty() || d.right == none || d.right.empty())
                throw ParameterError(fail(where(d.row, d.column) + " (gate " + d.gate + ") has no diffusion net on one side"));
            d.where = where(d.row, d.column);
        }
        for (std::size_t g = 0; g < gaps.size(); ++g)
            for (int row = 0; row < 2; ++row) {
                const bool left_device = g > 0 && columns[g - 1].device[row] >= 0;
                const bool right_device = g < columns.size() && columns[g].device[row] >= 0;
                Gap& gap = gaps[g];
                if (!left_device && !right_device && !gap.broken[row] && gap.left[row] != none)
                    throw ParameterError(fail(std::string(row_name(row)) + " row: net " + gap.left[row] + " stands between two empty places; write -"));
                if (!left_device) gap.left[row] = none;
                if (!right_device) gap.right[row] = none;
                if (!left_device || !right_device) gap.broken[row] = true;
            }

        // stands of one island agree
        for (std::size_t g = 1; g < columns.size(); ++g)
            for (int row = 0; row < 2; ++row)
                if (!gaps[g].broken[row] && devices[columns[g - 1].device[row]].stand != devices[columns[g].device[row]].stand)
                    throw ParameterError(fail(where(row, static_cast<int>(g)) + " stands apart from the device on its left in the same diffusion"));
    }


    // reference
    void match() {
        const Reference& reference = rows.reference();
        std::vector<DeclaredDevice> declared;
        for (const auto& d : devices) declared.push_back({d.where, d.kind, d.gate, d.left, d.right});

        // a device of base count b is declared as b fingers, each of width w/b
        Reference fingers = reference;
        fingers.devices.clear();
        for (const auto& device : reference.devices)
            for (int k = 0; k < device.base; ++k) {
                ReferenceDevice finger = device;
                finger.w = device.w / device.base;
                fingers.devices.push_back(finger);
            }
        std::vector<const ReferenceDevice*> found = match_declaration(fingers, declared);
        for (std::size_t i = 0; i < devices.size(); ++i) {
            devices[i].name = found[i]->name;
            devices[i].w = found[i]->w;
            devices[i].l = found[i]->l;
        }
        l = devices.front().l;

        // groups: devices sharing a column or diffusion take one finger count
        std::vector<int> parent(devices.size());
        std::iota(parent.begin(), parent.end(), 0);
        std::function<int(int)> root = [&](int i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
        auto join = [&](int a, int b) { parent[root(a)] = root(b); };
        for (const auto& c : columns)
            if (c.device[0] >= 0 && c.device[1] >= 0) join(c.device[0], c.device[1]);
        for (std::size_t g = 1; g < columns.size(); ++g)
            for (int row = 0; row < 2; ++row)
                if (!gaps[g].broken[row]) join(columns[g - 1].device[row], columns[g].device[row]);
        std::map<int, int> index;
        for (std::size_t i = 0; i < devices.size(); ++i) {
            int r = root(static_cast<int>(i));
            if (!index.count(r)) {
                index[r] = static_cast<int>(group_members.size());
                group_members.emplace_back();
            }
            devices[i].group = index[r];
            group_members[index[r]].push_back(static_cast<int>(i));
        }
        for (const auto& members : group_members) {
            std::vector<FingerDevice> group;
            for (int i : members) {
                const auto& d = devices[i];
                const ReferenceDevice* r = reference.find(d.name);
                if (std::any_of(group.begin(), group.end(), [&](const FingerDevice& f) { return f.name == d.name; })) continue;
                group.push_back({d.name, r->w, r->base, d.row == 0 ? s.nmos_row() : s.pmos_row()});
            }
            const int request = rows.request(group.front().base);
            group_fingers.push_back(choose_group_fingers(t, group, request).count);
            group_held.push_back(request < rows.nf_);
            group_base.push_back(group.front().base);
        }
    }

    // Mirrored repetition of each stretch: forward, back, forward ... so that the
    // ends of neighbouring copies share their diffusion.
    void expand() {
        bool any = false;
        for (std::size_t g = 0; g < group_fingers.size(); ++g) any = any || group_fingers[g] != group_base[g];
        if (!any) return;

        std::vector<Column> new_columns;
        std::vector<Gap> new_gaps;
        std::vector<Placed> new_devices;
        for (const auto& [first, last] : stretch_columns) {
            int count = 0;
            for (int c = first; c < last; ++c)
                for (int row = 0; row < 2; ++row)
                    if (columns[c].device[row] >= 0) {
                        const int group = devices[columns[c].device[row]].group;
                        if (group_fingers[group] % group_base[group] != 0)
                            throw ParameterError(fail("a group of base count " + std::to_string(group_base[group]) + " takes " +
                                                      std::to_string(group_fingers[group]) + " fingers, which mirrored copies cannot draw"));
                        const int f = group_fingers[group] / group_base[group];
                        if (count != 0 && f != count)
                            throw ParameterError(fail("the groups of the stretch at column " + std::to_string(first + 1) +
                                                      " take different finger counts, " + std::to_string(count) + " and " + std::to_string(f) +
                                                      ", so this finger count needs a declaration of its own"));
                        count = f;
                    }
            if (count == 0) count = 1;

            // the stretch's own side of its outer gaps
            Gap start;
            for (int row = 0; row < 2; ++row) {
                start.left[row] = none;
                start.right[row] = gaps[first].right[row];
                start.broken[row] = true;
            }
            if (new_gaps.empty()) new_gaps.push_back(start);
            else
                for (int row = 0; row < 2; ++row) new_gaps.back().right[row] = start.right[row];

            for (int copy = 0; copy < count; ++copy) {
                const bool forward = copy % 2 == 0;
                for (int k = 0; k < last - first; ++k) {
                    const int c = forward ? first + k : last - 1 - k;
                    Column column;
                    for (int row = 0; row < 2; ++row) {
                        column.gate[row] = columns[c].gate[row];
                        if (columns[c].device[row] < 0) continue;
                        Placed d = devices[columns[c].device[row]];
                        d.w /= count;
                        d.column = static_cast<int>(new_columns.size());
                        if (!forward) std::swap(d.left, d.right);
                        new_devices.push_back(d);
                        column.device[row] = static_cast<int>(new_devices.size() - 1);
                    }
                    new_columns.push_back(column);

                    Gap after;
                    if (k + 1 < last - first) {
                        after = forward ? gaps[c + 1] : gaps[c];
                        if (!forward)
                            for (int row = 0; row < 2; ++row) std::swap(after.left[row], after.right[row]);
                    } else {
                        // the outer node of this copy, shared with the next copy
                        for (int row = 0; row < 2; ++row) {
                            const std::string& net = forward ? gaps[last].left[row] : gaps[first].right[row];
                            const bool shared = copy + 1 < count && net != none;
                            after.left[row] = net;
                            after.right[row] = shared ? net : none;
                            after.broken[row] = !shared;
                        }
                    }
                    after.extra_lead = after.extra_middle = after.extra_trail = 0;
                    new_gaps.push_back(after);
                }
            }
        }
        columns = std::move(new_columns);
        gaps = std::move(new_gaps);
        devices = std::move(new_devices);
        for (auto& d : devices) d.where = where(d.row, d.column);
    }

    // placement

    struct Part {
        int column = 0;
        std::string net;
        bool n_region = false, p_region = false;
        bool passes[2] = {false, false};  // "~": no device in that row
        bool pad[metal_channels] = {false, false, false};
        bool line[2] = {false, false};
    };
    struct Item {
        std::string net;
        int key = 0;
        Coord half = 0;
        bool crossing = false;
        int owner = -1;  // the node it belongs to
        int part = -1;   // or the gate part
    };

    std::vector<Part> parts;
    std::map<std::string, int> occurrences;
    std::set<std::string> pin_nets;
    Coord line_y[2] = {0, 0};
    Coord track_y0[metal_channels] = {}, track_y1[metal_channels] = {};
    std::vector<Item> items[all_channels];
    std::vector<Coord> column_x, lead, middle, trail;

    Coord cut = 0, m1 = 0, m1_space = 0, pad = 0;

    bool has_channel(const std::string& net, Channel c) const {
        auto it = rows.channels_.find(net);
        return it != rows.channels_.end() && std::find(it->second.begin(), it->second.end(), c) != it->second.end();
    }
    static std::string strip(const std::string& token) { return gate_net(token); }
    bool supply(int row, const std::string& net) const { return net == (row == 0 ? "VSS" : "VDD"); }

    int device_at(int g, int row, bool left) const {
        if (left) return g > 0 ? columns[g - 1].device[row] : -1;
        return g < static_cast<int>(columns.size()) ? columns[g].device[row] : -1;
    }
    bool shared(int g, int row) const { return !gaps[g].broken[row]; }
    // a node between two devices of one diffusion joins nothing else when its net appears nowhere else
    bool contacted(int g, int row) const {
        if (!shared(g, row)) return true;
        const std::string& net = gaps[g].left[row];
        if (net == "VSS" || net == "VDD" || pin_nets.count(net) || rows.channels_.count(net)) return true;
        return occurrences.at(net) > 1;
    }
    Coord finger(int d) const { return devices[d].w; }
    Coord half_gap(int d) const { return contacted_gap(t, finger(d)) / 2; }
    Coord half_end(int d) const { return end_extension(t, finger(d)) - half_gap(d); }

    void prepare() {
        cut = t.rule("Cnt_a");
        m1 = t.rule("M1_a");
        m1_space = t.rule("M1_b");
        pad = cut + 2 * t.rule("Cnt_d");
        for (const auto& [net, direction] : rows.pins_) pin_nets.insert(net);
        for (std::size_t g = 0; g < gaps.size(); ++g)
            for (int row = 0; row < 2; ++row) {
                if (shared(g, row)) {
                    ++occurrences[gaps[g].left[row]];
                    continue;
                }
                if (device_at(g, row, true) >= 0) ++occurrences[gaps[g].left[row]];
                if (device_at(g, row, false) >= 0) ++occurrences[gaps[g].right[row]];
            }
        for (const auto& c : columns)
            for (int row = 0; row < 2; ++row)
                if (c.gate[row] != ".") ++occurrences[strip(c.gate[row])];
        for (std::size_t g = 0; g < gaps.size(); ++g)
            for (int row = 0; row < 2; ++row)
                for (const std::string* net : {&gaps[g].left[row], &gaps[g].right[row]})
                    if (*net == (row == 0 ? "VDD" : "VSS"))
                        throw ParameterError(fail(std::string(row_name(row)) + " row: diffusion on " + *net + " at gap " + std::to_string(g)));

        line_y[0] = s.tap_half + t.rule("Gat_d");
        line_y[1] = s.height - s.tap_half - t.rule("Gat_d") - l;
        track_y0[0] = s.band_low;
        track_y1[0] = s.band_high;
    }

    // gate parts and where their poly goes
    void gate_parts() {
        for (std::size_t c = 0; c < columns.size(); ++c) {
            const std::string& n = columns[c].gate[0];
            const std::string& p = columns[c].gate[1];
            const int column = static_cast<int>(c);
            if (n != "." && p != "." && strip(n) == strip(p)) {
                Part part{column, strip(n), true, true};
                part.passes[0] = n[0] == '~';
                part.passes[1] = p[0] == '~';
                parts.push_back(part);
                continue;
            }
            if (n != ".") {
                Part part{column, strip(n), true, false};
                part.passes[0] = n[0] == '~';
                parts.push_back(part);
            }
            if (p != ".") {
                Part part{column, strip(p), false, true};
                part.passes[1] = p[0] == '~';
                parts.push_back(part);
            }
        }
        for (auto& part : parts) {
            const int c = part.column;
            const bool split = (part.n_region && !part.p_region && columns[c].gate[1] != ".") ||
                               (part.p_region && !part.n_region && columns[c].gate[0] != ".");
            std::vector<std::string> wanted;
            for (int row = 0; row < 2; ++row)
                if (row == 0 ? part.n_region : part.p_region)
                    for (const auto& mark : marks(columns[c].gate[row])) wanted.push_back(mark);
            const std::string place = "the gate " + part.net + " at column " + std::to_string(c + 1);
            auto reaches_rail = [&](int row) {
                if (!(row == 0 ? part.n_region : part.p_region)) return false;
                const int d = columns[c].device[row];
                return part.passes[row] || (d >= 0 && devices[d].stand == Stand::band);
            };
            for (const auto& mark : wanted) {
                if (mark == "below" || mark == "above") {
                    const int side = mark == "below" ? 0 : 1;
                    if (!(side == 0 ? part.n_region : part.p_region))
                        throw ParameterError(fail(place + " cannot reach the " + side_name(side)));
                    part.line[side] = true;
                } else if (mark == "band") {
                    if (split) throw ParameterError(fail(place + " shares its column with another gate and cannot reach the band"));
                    part.pad[0] = true;
                } else if (mark == "vss" || mark == "vdd") {
                    const int row = mark == "vss" ? 0 : 1;
                    if (!reaches_rail(row))
                        throw ParameterError(fail(place + " cannot reach the " + channel_name(row == 0 ? Channel::vss : Channel::vdd)));
                    part.pad[row + 1] = true;
                } else {
                    throw ParameterError(fail(place + ": unknown mark /" + mark + ", use below, above, band, vss or vdd"));
                }
            }
            if (wanted.empty()) {
                if (split) throw ParameterError(fail(place + " shares its column with another gate, so it must say where its poly goes"));
                part.pad[0] = true;
            }
        }
    }

    // channel items, by slot key: 4g left node, 4g+1 right node, 4c+2 column
    struct NodeRef {
        int gap = 0, row = 0;
        bool left = true;
    };
    std::vector<NodeRef> nodes;
    std::vector<std::vector<int>> node_items;  // (channel * 100000 + item index) of each node

    // the channel whose first wire of a pin's net takes the pin
    std::map<std::string, int> pin_channel;

    void choose_pin_channels() {
        for (const auto& net : pin_nets)
            for (int channel = 0; channel < metal_channels && !pin_channel.count(net); ++channel)
                for (const auto& item : items[channel])
                    if (item.net == net && !item.crossing) {
                        pin_channel[net] = channel;
                        break;
                    }
        for (const auto& net : pin_nets)
            if (!pin_channel.count(net)) throw ParameterError(fail("pin " + net + " has no Metal1 wire to stand on"));
    }

    void collect_items() {
        for (auto& list : items) list.clear();
        nodes.clear();
        node_items.clear();
        for (std::size_t g = 0; g < gaps.size(); ++g)
            for (int row = 0; row < 2; ++row)
                for (int side = 0; side < 2; ++side) {
                    const bool left = side == 0;
                    if (!left && shared(g, row)) continue;
                    const int d = device_at(g, row, left);
                    if (d < 0 || !contacted(g, row)) continue;
                    const std::string& net = left ? gaps[g].left[row] : gaps[g].right[row];
                    const int key = 4 * static_cast<int>(g) + (left ? 0 : 1);
                    const int rail = row == 0 ? 1 : 2;
                    const bool band_side = devices[d].stand == Stand::band;
                    nodes.push_back({static_cast<int>(g), row, left});
                    node_items.emplace_back();
                    const int owner = static_cast<int>(nodes.size() - 1);
                    auto add = [&](int channel, Item item) {
                        item.owner = owner;
                        items[channel].push_back(item);
                    };
                    if (supply(row, net)) {
                        if (band_side) add(rail, {net, key, m1 / 2, true});
                        continue;
                    }
                    bool any = false;
                    if (has_channel(net, Channel::band)) {
                        add(0, {net, key, m1 / 2});
                        any = true;
                    }
                    if (has_channel(net, row == 0 ? Channel::vss : Channel::vdd)) {
                        if (!band_side)
                            throw ParameterError(fail("net " + net + " at " + devices[d].where + " stands against the rail, where the " +
                                                      channel_name(row == 0 ? Channel::vss : Channel::vdd) + " has no room"));
                        add(rail, {net, key, m1 / 2});
                        any = true;
                    }
                    if (!any)
                        throw ParameterError(fail("net " + net + " at " + devices[d].where + " reaches none of its channels"));
                }

        // a device against the rail closes the rail-side channel beside it
        for (const auto& d : devices) {
            if (d.stand != Stand::rail) continue;
            const int closed = d.row == 0 ? 1 : 2;
            const int left_key = shared(d.column, d.row) ? 4 * d.column : 4 * d.column + 1;
            for (int key : {left_key, 4 * d.column + 2, 4 * (d.column + 1)})
                items[closed].push_back({"(a device against the rail)", key, t.rule("Act_b"), true});
        }

        const Coord band_half = std::max(pad_half_band(), pad / 2);
        for (std::size_t i = 0; i < parts.size(); ++i) {
            const Part& part = parts[i];
            const int key = 4 * part.column + 2;
            auto add = [&](int channel, Coord half) {
                Item item{part.net, key, half};
                item.part = static_cast<int>(i);
                items[channel].push_back(item);
            };
            if (part.pad[0]) add(0, band_half);
            for (int channel = 1; channel < metal_channels; ++channel)
                if (part.pad[channel]) add(channel, cut / 2 + t.rule("M1_c1"));
            if (part.line[0]) add(below_line, l / 2);
            if (part.line[1]) add(above_line, l / 2);
        }
    }
    Coord pad_half_band() const { return pad_half(t, s); }

    // Positions add up from the left: gap g holds lead (gate to its left node),
    // middle (left node to right node) and trail (right node to the next gate).
    std::vector<Coord> lead_min, middle_min, trail_min;
    std::vector<Coord> node_left_x, node_right_x;

    void base_gaps() {
        const std::size_t count = gaps.size();
        lead_min.assign(count, 0);
        middle_min.assign(count, 0);
        trail_min.assign(count, 0);
        const Coord poly_space = t.rule("Gat_b"), poly_activ = t.rule("Gat_d"), activ_space = t.rule("Act_b");
        const Coord pad_gap = pad / 2 - l / 2 + poly_space;
        for (std::size_t g = 0; g < count; ++g) {
            Coord lead_need = 0, trail_need = 0, middle_need = 0, total_need = g > 0 && g < columns.size() ? poly_space : 0;
            std::vector<std::pair<Coord, Coord>> beside;  // (need from left node, need from right node)
            for (int row = 0; row < 2; ++row) {
                const int dl = device_at(g, row, true), dr = device_at(g, row, false);
                if (shared(g, row)) {
                    Coord need = contacted(g, row) ? std::max(half_gap(dl), half_gap(dr)) : poly_space / 2;
                    // the taller side's Act.c and the step's Gat.d from the shorter gate, or from its contact pad
                    if (devices[dl].w != devices[dr].w) {
                        need = std::max(need, t.snap_up((t.rule("Act_c") + poly_activ + 1) / 2));
                        for (const auto& part : parts)
                            if ((part.column + 1 == static_cast<int>(g) || part.column == static_cast<int>(g)) && part.pad[row + 1])
                                total_need = std::max(total_need, t.rule("Act_c") + pad / 2 - l / 2 + poly_activ);
                    }
                    lead_need = std::max(lead_need, need);
                    trail_need = std::max(trail_need, need);
                    continue;
                }
                if (dl >= 0) lead_need = std::max(lead_need, half_gap(dl));
                if (dr >= 0) trail_need = std::max(trail_need, half_gap(dr));
                if (dl >= 0 && dr >= 0) middle_need = std::max(middle_need, half_end(dl) + activ_space + half_end(dr));
                // a passing poly keeps Gat.d from the island's end, and so does its contact pad beside the row
                auto pad_beside = [&](int column) {
                    for (const auto& part : parts)
                        if (part.column == column && part.pad[row + 1]) return pad / 2 - l / 2;
                    return Coord(0);
                };
                if (dl >= 0 && g < columns.size() && columns[g].gate[row][0] == '~')
                    beside.push_back({half_end(dl) + poly_activ + pad_beside(static_cast<int>(g)), 0});
                if (dr >= 0 && g > 0 && columns[g - 1].gate[row][0] == '~')
                    beside.push_back({0, half_end(dr) + poly_activ + pad_beside(static_cast<int>(g) - 1)});
            }
            bool pads = false;
            for (const auto& part : parts)
                if ((part.column + 1 == static_cast<int>(g) || part.column == static_cast<int>(g)) && (part.pad[0] || part.pad[1] || part.pad[2])) pads = true;
            if (pads && g > 0 && g < columns.size()) total_need = std::max(total_need, pad_gap);
            lead_min[g] = lead_need;
            trail_min[g] = trail_need;
            middle_need = std::max(middle_need, total_need - lead_need - trail_need);
            for (const auto& [from_left, from_right] : beside) {
                if (from_left) middle_need = std::max(middle_need, from_left - trail_need);
                if (from_right) middle_need = std::max(middle_need, from_right - lead_need);
            }
            middle_min[g] = std::max<Coord>(middle_need, 0);
        }
    }

    void positions() {
        const std::size_t count = gaps.size();
        lead.assign(count, 0);
        middle.assign(count, 0);
        trail.assign(count, 0);
        column_x.assign(columns.size(), 0);
        node_left_x.assign(count, 0);
        node_right_x.assign(count, 0);
        Coord x = 0;
        for (std::size_t g = 0; g < count; ++g) {
            lead[g] = t.snap_up(lead_min[g] + gaps[g].extra_lead);
            middle[g] = t.snap_up(middle_min[g] + gaps[g].extra_middle);
            trail[g] = t.snap_up(trail_min[g] + gaps[g].extra_trail);
            if (g > 0) x += l + lead[g];
            node_left_x[g] = x;
            x += middle[g];
            node_right_x[g] = x;
            x += trail[g];
            if (g < columns.size()) column_x[g] = x;
        }
    }

    Coord key_x(int key) const {
        const int g = key / 4;
        switch (key % 4) {
        case 0: return node_left_x[g];
        case 1: return node_right_x[g];
        default: return column_x[g] + l / 2;
        }
    }

    void push(int key, Coord by) {
        Gap& gap = gaps[key / 4];
        switch (key % 4) {
        case 0: gap.extra_middle += by; break;
        case 1: gap.extra_trail += by; break;
        default: gaps[key / 4 + 1].extra_lead += by; break;
        }
    }

    // A piece is a run of items of one net with no item of another net between
    // them; a piece of a Metal1 channel is one wire, a piece of a line one strip.
    struct Span {
        std::string net;
        int key0 = 0, key1 = 0;
        Coord x0 = 0, x1 = 0;
        bool crossing = false;
        std::vector<int> items;
        std::string cut_by;  // the net that parted it from an earlier piece of its own net
    };

    std::vector<Span> spans(int channel) const {
        std::vector<int> order(items[channel].size());
        std::iota(order.begin(), order.end(), 0);
        std::stable_sort(order.begin(), order.end(), [&](int a, int b) { return items[channel][a].key < items[channel][b].key; });
        std::vector<Span> result;
        std::set<std::string> seen;
        for (int index : order) {
            const Item& item = items[channel][index];
            const Coord x = key_x(item.key);
            if (!result.empty() && !item.crossing && !result.back().crossing && result.back().net == item.net) {
                Span& w = result.back();
                w.key1 = std::max(w.key1, item.key);
                w.x0 = std::min(w.x0, x - item.half);
                w.x1 = std::max(w.x1, x + item.half);
                w.items.push_back(index);
                continue;
            }
            if (!result.empty() && result.back().key1 == item.key && result.back().net != item.net && !(item.crossing && result.back().crossing))
                throw ParameterError(fail("nets " + result.back().net + " and " + item.net + " meet at one place in the " + channel_title(channel)));
            Span one{item.net, item.key, item.key, x - item.half, x + item.half, item.crossing, {index}, ""};
            if (seen.count(item.net) && !item.crossing && !result.empty()) one.cut_by = result.back().net;
            seen.insert(item.net);
            result.push_back(one);
        }
        std::set<std::string> pinned;
        for (auto& span : result) {
            if (span.crossing || channel >= metal_channels) continue;
            // a wire with one contact still needs the Metal1 area, and a pin's wire room for a Via1 under a track
            const Coord height = channel == 0 ? s.band_high - s.band_low : track_height();
            Coord need = t.length_for_area("M1_d", height);
            const auto pin = pin_channel.find(span.net);
            if (pin != pin_channel.end() && pin->second == channel && pinned.insert(span.net).second)
                need = std::max(need, s.site + t.rule("V1_a") + 2 * t.rule("V1_c"));
            if (span.x1 - span.x0 < need) {
                const Coord grow = t.snap_up((need - (span.x1 - span.x0) + 1) / 2);
                span.x0 -= grow;
                span.x1 += grow;
            }
        }
        return result;
    }

    Coord track_height() const { return std::max(t.rule("V1_a") + 2 * t.rule("V1_c1"), cut + 2 * t.rule("M1_c1")); }

    const char* channel_title(int channel) const {
        static const char* titles[] = {"band", "VSS-side channel", "VDD-side channel", "poly line below the NMOS row", "poly line above the PMOS row"};
        return titles[channel];
    }

    void settle() {
        base_gaps();
        const std::size_t limit = 50 * (columns.size() + 1);
        for (std::size_t round = 0;; ++round) {
            if (round == limit) throw ParameterError(fail("the channel spacing did not settle in " + std::to_string(limit) + " steps"));
            positions();
            bool moved = false;
            for (int channel = 0; channel < all_channels && !moved; ++channel) {
                const Coord space = channel < metal_channels ? m1_space : t.rule("Gat_b");
                const std::vector<Span> list = spans(channel);
                for (std::size_t i = 0; i + 1 < list.size(); ++i) {
                    const Span& a = list[i];
                    const Span& b = list[i + 1];
                    if (a.net == b.net && (a.crossing || b.crossing)) continue;
                    if (b.x0 - a.x1 < space) {
                        push(a.key1, space - (b.x0 - a.x1));
                        moved = true;
                        break;
                    }
                }
            }
            // diffusion of neighbouring islands, also across columns with no device in the row
            for (int row = 0; row < 2 && !moved; ++row) {
                const Placed* previous = nullptr;
                for (const auto& d : devices) {
                    if (d.row != row) continue;
                    if (previous && !(previous->column + 1 == d.column && shared(d.column, row))) {
                        const Coord space = device_x0(d) - device_x1(*previous);
                        if (space < t.rule("Act_b")) {
                            push(4 * (previous->column + 1), t.rule("Act_b") - space);
                            moved = true;
                            break;
                        }
                    }
                    previous = &d;
                }
            }
            if (!moved) return;
        }
    }

    // Every net must be one piece of metal and poly: its node contacts, gates,
    // wires and line strips joined through one another.
    void connectivity() const {
        std::vector<std::string> element_net;
        std::vector<std::string> element_place;
        auto add = [&](const std::string& net, const std::string& place) {
            element_net.push_back(net);
            element_place.push_back(place);
            return static_cast<int>(element_net.size() - 1);
        };
        std::vector<int> node_element, part_element;
        for (const auto& n : nodes) {
            const std::string& net = n.left ? gaps[n.gap].left[n.row] : gaps[n.gap].right[n.row];
            const int d = device_at(n.gap, n.row, n.left);
            node_element.push_back(add(net, "the diffusion beside " + devices[d].where));
        }
        for (const auto& part : parts) part_element.push_back(add(part.net, "the gate at column " + std::to_string(part.column + 1)));
        std::vector<int> parent(element_net.size());
        std::iota(parent.begin(), parent.end(), 0);
        std::function<int(int)> root = [&](int i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
        auto join = [&](int a, int b) { parent[root(a)] = root(b); };

        std::map<std::string, std::string> cut;
        for (int channel = 0; channel < all_channels; ++channel)
            for (const auto& span : spans(channel)) {
                if (span.crossing) continue;
                if (!span.cut_by.empty() && !cut.count(span.net)) cut[span.net] = span.cut_by + " in the " + channel_title(channel);
                int first = -1;
                for (int index : span.items) {
                    const Item& item = items[channel][index];
                    const int element = item.owner >= 0 ? node_element[item.owner] : part_element[item.part];
                    if (first < 0) first = element;
                    else join(first, element);
                }
            }
        // supplies join through the rails
        std::map<std::string, int> rail;
        for (std::size_t i = 0; i < nodes.size(); ++i) {
            const std::string& net = element_net[node_element[i]];
            if (!supply(nodes[i].row, net)) continue;
            if (!rail.count(net)) rail[net] = node_element[i];
            else join(rail[net], node_element[i]);
        }

        std::map<std::string, std::set<int>> groups;
        std::map<std::string, std::map<int, std::string>> example;
        for (std::size_t e = 0; e < element_net.size(); ++e) {
            const int r = root(static_cast<int>(e));
            groups[element_net[e]].insert(r);
            example[element_net[e]].emplace(r, element_place[e]);
        }
        for (const auto& [net, roots] : groups) {
            if (roots.size() < 2) continue;
            std::string places;
            for (const auto& [r, place] : example[net]) places += (places.empty() ? "" : "; ") + place;
            const auto it = cut.find(net);
            throw ParameterError(fail("net " + net + " falls into " + std::to_string(roots.size()) + " parts (" + places + ")" +
                                      (it != cut.end() ? ", cut by " + it->second : "") + ", and no channel joins them"));
        }
    }

    // vertical layout

    struct PolyRange {
        Coord low = 0, high = 0;
        bool set = false;
        void include(Coord a, Coord b) {
            low = set ? std::min(low, a) : a;
            high = set ? std::max(high, b) : b;
            set = true;
        }
    };

    bool pad_over_foreign_line(int channel) const {
        const int line = channel == 1 ? below_line : above_line;
        const std::vector<Span> segments = spans(line);
        for (const auto& item : items[channel]) {
            if (item.part < 0) continue;
            const Coord x = key_x(item.key);
            for (const auto& segment : segments)
                if (segment.net != item.net && segment.x0 - t.rule("Gat_b") < x + pad / 2 && x - pad / 2 < segment.x1 + t.rule("Gat_b")) return true;
        }
        return false;
    }

    void tracks() {
        const Coord height = track_height();
        const Coord rail_space = t.rule("M1_e");
        const Coord clear = l + t.rule("Gat_b") + pad / 2;
        track_y0[1] = s.rail_half + rail_space;
        if (pad_over_foreign_line(1)) track_y0[1] = std::max(track_y0[1], line_y[0] + clear - height / 2);
        track_y1[1] = track_y0[1] + height;
        track_y1[2] = s.height - s.rail_half - rail_space;
        if (pad_over_foreign_line(2)) track_y1[2] = std::min(track_y1[2], line_y[1] + l - clear + height / 2);
        track_y0[2] = track_y1[2] - height;
        track_y0[1] = t.snap_up(track_y0[1]);
        track_y1[1] = track_y0[1] + height;
    }

    void stand_devices() {
        for (auto& d : devices) {
            const Coord row_height = d.row == 0 ? s.nmos_row() : s.pmos_row();
            if (d.w > row_height)
                throw ParameterError(fail("device " + d.name + " at " + d.where + ": w = " + um(d.w) + " um is taller than its row, " + um(row_height) + " um"));
            const bool low = (d.row == 0) == (d.stand == Stand::rail);
            const Coord bottom = d.row == 0 ? s.nmos_bottom : s.pmos_bottom;
            const Coord top = d.row == 0 ? s.nmos_top : s.pmos_top;
            d.y0 = low ? bottom : top - d.w;
            d.y1 = d.y0 + d.w;
        }
    }

    Coord track_centre(int channel) const { return (track_y0[channel] + track_y1[channel]) / 2; }

    // poly of each part, from its attachments
    std::vector<std::array<PolyRange, 2>> part_ranges() const {
        const Coord cap = t.rule("Gat_c");
        std::vector<std::array<PolyRange, 2>> ranges(parts.size());
        for (std::size_t i = 0; i < parts.size(); ++i) {
            const Part& part = parts[i];
            for (int row = 0; row < 2; ++row) {
                if (!(row == 0 ? part.n_region : part.p_region)) continue;
                PolyRange& r = ranges[i][row];
                const int d = columns[part.column].device[row];
                if (d >= 0) r.include(devices[d].y0 - cap, devices[d].y1 + cap);
                if (part.line[row]) r.include(line_y[row], line_y[row] + l);
                if (part.pad[row + 1]) r.include(track_centre(row + 1) - pad / 2, track_centre(row + 1) + pad / 2);
                if (part.passes[row] && !part.line[row] && !part.pad[row + 1])
                    throw ParameterError(fail("the poly of " + part.net + " passes the " + row_name(row) + " row at column " +
                                              std::to_string(part.column + 1) + " and joins nothing beyond it"));
                // poly passing a row runs from its attachments through the row towards the band
                if (part.passes[row]) r.include(row == 0 ? s.nmos_top : s.pmos_bottom, row == 0 ? s.nmos_top : s.pmos_bottom);
            }
            if (part.pad[0]) {
                const int row = part.n_region ? 0 : 1;
                ranges[i][row].include(s.band_centre - pad / 2, s.band_centre + pad / 2);
            }
        }
        return ranges;
    }

    void vertical_checks(const std::vector<std::array<PolyRange, 2>>& ranges) const {
        const Coord poly_space = t.rule("Gat_b");
        for (int side = 0; side < 2; ++side)
            for (const auto& segment : spans(below_line + side))
                for (std::size_t i = 0; i < parts.size(); ++i) {
                    const Part& part = parts[i];
                    if (part.net == segment.net || !ranges[i][side].set) continue;
                    const Coord x0 = column_x[part.column], x1 = x0 + l;
                    if (x1 + poly_space <= segment.x0 || segment.x1 + poly_space <= x0) continue;
                    const bool clear = side == 0 ? ranges[i][0].low >= line_y[0] + l + poly_space : ranges[i][1].high <= line_y[1] - poly_space;
                    if (!clear)
                        throw ParameterError(fail("the poly of " + part.net + " at column " + std::to_string(part.column + 1) + " reaches the " +
                                                  side_name(side) + " of net " + segment.net));
                }

        // pads keep Cnt.e from their own device and Gat.d from the others
        for (std::size_t i = 0; i < parts.size(); ++i)
            for (int channel = 1; channel < metal_channels; ++channel) {
                const Part& part = parts[i];
                if (!part.pad[channel]) continue;
                const int row = channel == 1 ? 0 : 1;
                const Coord cx = column_x[part.column] + l / 2, cy = track_centre(channel);
                for (const auto& d : devices) {
                    if (d.row != row) continue;
                    const Coord ax0 = device_x0(d), ax1 = device_x1(d);
                    const bool own = d.column == part.column;
                    const Coord need = own ? cut / 2 + t.rule("Cnt_e") : pad / 2 + t.rule("Gat_d");
                    if (!own && (ax1 + t.rule("Gat_d") <= cx - pad / 2 || cx + pad / 2 + t.rule("Gat_d") <= ax0)) continue;
                    const Coord room = row == 0 ? d.y0 - cy : cy - d.y1;
                    if (room < need)
                        throw ParameterError(fail("device " + d.name + " at " + d.where + " is too tall for the contact of " + part.net +
                                                  " in the " + channel_name(static_cast<Channel>(channel)) + " (" + um(room) + " um, needs " +
                                                  um(need) + " um)"));
                }
            }
    }

    // A taller device keeps Act.c of diffusion past its gate where its
    // neighbour in the same diffusion is shorter.
    Coord device_x0(const Placed& d) const {
        const int g = d.column;
        if (!shared(g, d.row)) return node_right_x[g] - half_end(static_cast<int>(&d - devices.data()));
        const Placed& other = devices[columns[g - 1].device[d.row]];
        return other.w < d.w ? std::min(node_left_x[g], column_x[g] - t.rule("Act_c")) : node_left_x[g];
    }
    Coord device_x1(const Placed& d) const {
        const int g = d.column + 1;
        if (!shared(g, d.row)) return node_left_x[g] + half_end(static_cast<int>(&d - devices.data()));
        const Placed& other = devices[columns[g].device[d.row]];
        return other.w < d.w ? std::max(node_left_x[g], column_x[g - 1] + l + t.rule("Act_c")) : node_left_x[g];
    }

    // drawing

    Cell build() {
        prepare();
        gate_parts();
        collect_items();
        choose_pin_channels();
        settle();
        connectivity();
        tracks();
        stand_devices();
        const auto ranges = part_ranges();
        vertical_checks(ranges);

        Cell body;
        const Coord end = t.rule("M1_c1"), activ_contact = t.rule("Cnt_c");

        // diffusion
        for (std::size_t i = 0; i < devices.size(); ++i) {
            const Placed& d = devices[i];
            const Coord x0 = device_x0(d), x1 = device_x1(d);
            body.add("Activ", {x0, d.y0, x1, d.y1});
            const Coord gate_x = column_x[d.column];
            body.diffusion_um2[d.left] += static_cast<double>((gate_x - x0) * d.w) / 1e6;
            body.diffusion_um2[d.right] += static_cast<double>((x1 - gate_x - l) * d.w) / 1e6;
            Device device;
            device.name = d.name;
            device.kind = d.kind;
            device.gate = d.gate;
            device.source = d.left;
            device.drain = d.right;
            device.w = d.w;
            device.l = d.l;
            body.devices.push_back(device);
        }

        // contacts and stubs of every contacted node
        std::vector<Span> metal_spans[metal_channels];
        for (int channel = 0; channel < metal_channels; ++channel) metal_spans[channel] = spans(channel);
        for (std::size_t g = 0; g < gaps.size(); ++g)
            for (int row = 0; row < 2; ++row)
                for (int side = 0; side < 2; ++side) {
                    const bool left = side == 0;
                    if (!left && shared(g, row)) continue;
                    if (!contacted(g, row) && shared(g, row)) continue;
                    const int dl = device_at(g, row, true), dr = device_at(g, row, false);
                    const int d = left ? dl : dr;
                    if (d < 0) continue;
                    const std::string& net = left ? gaps[g].left[row] : gaps[g].right[row];
                    const Coord x = left ? node_left_x[g] : node_right_x[g];
                    Coord low = devices[d].y0, high = devices[d].y1;
                    if (shared(g, row)) {
                        low = std::max(devices[dl].y0, devices[dr].y0);
                        high = std::min(devices[dl].y1, devices[dr].y1);
                    }
                    const bool band_side = devices[d].stand == Stand::band;

                    // dogbone: the diffusion widens to a contact pad at the standing edge
                    if (high - low < pad) {
                        const bool at_top = (row == 0) == band_side;
                        const Coord edge = at_top ? high : low;
                        low = at_top ? edge - pad : edge;
                        high = low + pad;
                        body.add("Activ", {x - pad / 2, low, x + pad / 2, high});
                    }

                    // keep clear of other nets in the rail-side channel beside a device against the band
                    const int beside = row + 1;
                    if (band_side)
                        for (const auto& span : metal_spans[beside]) {
                            if (span.net == net || span.x1 + m1_space <= x - m1 / 2 || x + m1 / 2 + m1_space <= span.x0) continue;
                            if (row == 0) low = std::max(low, track_y1[beside] + m1_space + end - activ_contact);
                            else high = std::min(high, track_y0[beside] - m1_space - end + activ_contact);
                        }
                    if (high - low < cut + 2 * activ_contact)
                        throw ParameterError(fail("net " + net + " at " + devices[d].where + " has no room for a contact beside the " +
                                                  channel_name(static_cast<Channel>(beside))));
                    contact_column(body, t, "Activ", "Metal1", x, low, high, net);
                    const Rect metal = body.shapes.back().box;

                    auto stub = [&](Coord y0, Coord y1) { body.add("Metal1", {x - m1 / 2, y0, x + m1 / 2, y1}, net); };
                    if (supply(row, net)) {
                        if (row == 0) stub(0, metal.y1);
                        else stub(metal.y0, s.height);
                        continue;
                    }
                    if (has_channel(net, Channel::band)) {
                        if (row == 0) stub(metal.y0, s.band_high);
                        else stub(s.band_low, metal.y1);
                    }
                    if (band_side && has_channel(net, row == 0 ? Channel::vss : Channel::vdd)) {
                        if (row == 0) stub(track_y0[1], metal.y1);
                        else stub(metal.y0, track_y1[2]);
                    }
                }

        // gates, their contacts and the poly lines
        for (std::size_t i = 0; i < parts.size(); ++i) {
            const Part& part = parts[i];
            const Coord x0 = column_x[part.column], x1 = x0 + l, cx = x0 + l / 2;
            std::vector<PolyRange> pieces;
            if (part.n_region && part.p_region) {
                PolyRange whole = ranges[i][0];
                whole.include(ranges[i][1].low, ranges[i][1].high);
                pieces.push_back(whole);
            } else {
                pieces.push_back(ranges[i][part.n_region ? 0 : 1]);
            }
            for (auto piece : pieces) {
                // a short gate grows its ends to the poly area rule
                const Coord need = t.length_for_area("Gat_e", l);
                if (piece.high - piece.low < need) {
                    const Coord grow = t.snap_up((need - (piece.high - piece.low) + 1) / 2);
                    piece.low -= grow;
                    piece.high += grow;
                }
                body.add("GatPoly", {x0, piece.low, x1, piece.high}, part.net);
            }
            auto contact = [&](Coord cy) {
                body.add("GatPoly", centred(cx, cy, pad, pad), part.net);
                body.add("Cont", centred(cx, cy, cut, cut), part.net);
            };
            if (part.pad[0]) contact(s.band_centre);
            for (int channel = 1; channel < metal_channels; ++channel)
                if (part.pad[channel]) contact(track_centre(channel));
        }
        for (int side = 0; side < 2; ++side)
            for (const auto& segment : spans(below_line + side)) body.add("GatPoly", {segment.x0, line_y[side], segment.x1, line_y[side] + l}, segment.net);

        // shift the body so that every layer keeps half its spacing from the cell edge
        Coord left = 0, right = 0;
        bool first = true;
        auto extent = [&](const Rect& r, Coord margin) {
            left = first ? r.x0 - margin : std::min(left, r.x0 - margin);
            right = first ? r.x1 + margin : std::max(right, r.x1 + margin);
            first = false;
        };
        for (const auto& shape : body.shapes) {
            if (shape.layer == "Activ") extent(shape.box, s.margin_activ);
            else if (shape.layer == "GatPoly") extent(shape.box, s.margin_poly);
            else if (shape.layer == "Metal1") extent(shape.box, s.margin_metal1);
        }
        std::array<std::vector<Span>, metal_channels> wires{spans(0), spans(1), spans(2)};
        for (const auto& list : wires)
            for (const auto& span : list)
                if (!span.crossing) extent({span.x0, 0, span.x1, 0}, s.margin_metal1);
        const Coord shift = t.snap_up(-left);
        for (auto& list : wires)
            for (auto& span : list) {
                span.x0 += shift;
                span.x1 += shift;
            }

        // pins: a Via1 on the net's wire under a free Metal2 track, the wire reaching it if it must
        struct PinPlace {
            std::string net;
            Direction direction;
            Coord x = 0, y = 0;
        };
        std::vector<PinPlace> pins;
        std::set<Coord> used;
        const Coord via_side = t.rule("V1_a") / 2 + t.rule("V1_c");
        for (const auto& [net, direction] : rows.pins_) {
            bool placed = false;
            for (int channel = pin_channel.at(net); channel < metal_channels && !placed; ++channel)
                for (Span& wire : wires[channel]) {
                    if (placed || wire.net != net || wire.crossing) continue;
                    std::vector<Coord> choices;
                    for (int k = 0; s.track(k) < right + shift + s.site; ++k) choices.push_back(s.track(k));
                    const Coord centre = (wire.x0 + wire.x1) / 2;
                    std::sort(choices.begin(), choices.end(), [&](Coord a, Coord b) { return std::llabs(a - centre) < std::llabs(b - centre); });
                    for (Coord x : choices) {
                        if (used.count(x)) continue;
                        const Coord x0 = std::min(wire.x0, x - via_side), x1 = std::max(wire.x1, x + via_side);
                        bool free = true;
                        for (const auto& other : wires[channel])
                            if (&other != &wire && other.x0 < x1 + m1_space && x0 < other.x1 + m1_space) free = false;
                        if (!free || x0 < s.margin_metal1) continue;
                        wire.x0 = x0;
                        wire.x1 = x1;
                        const Coord y = channel == 0 ? s.band_centre : track_centre(channel);
                        pins.push_back({net, direction, x, y});
                        used.insert(x);
                        placed = true;
                        break;
                    }
                }
            if (!placed) throw ParameterError(fail("pin " + net + " has no free Metal2 track over a wire of its net"));
        }

        Coord width = right + shift;
        for (const auto& list : wires)
            for (const auto& span : list) width = std::max(width, span.x1 + s.margin_metal1);
        const int sites = static_cast<int>((width + s.site - 1) / s.site);

        Cell cell = start_cell(rows.name_, sites, t, s);
        for (const auto& shape : body.shapes) cell.shapes.push_back({shape.layer, shape.purpose, shape.box.moved(shift, 0), shape.net});
        for (int channel = 0; channel < metal_channels; ++channel) {
            const Coord y0 = channel == 0 ? s.band_low : track_y0[channel];
            const Coord y1 = channel == 0 ? s.band_high : track_y1[channel];
            for (const auto& span : wires[channel])
                if (!span.crossing) cell.add("Metal1", {span.x0, y0, span.x1, y1}, span.net);
        }
        for (const auto& pin : pins) via_pin(cell, t, s, pin.net, pin.direction, pin.x, pin.y);
        cell.devices = body.devices;
        cell.diffusion_um2 = body.diffusion_um2;
        return cell;
    }
};

std::vector<Rows::Group> Rows::groups() const {
    check_reference();
    RowsLayout layout(*this, tech_);
    layout.read();
    layout.match();
    const Reference& reference = this->reference();
    std::vector<Group> result;
    for (std::size_t g = 0; g < layout.group_members.size(); ++g) {
        Group group;
        std::set<std::string> seen;
        for (int i : layout.group_members[g])
            if (seen.insert(layout.devices[i].name).second) group.devices.push_back(layout.devices[i].name);
        group.fingers = layout.group_fingers[g];
        group.fell_back = group.fingers != reference.find(group.devices.front())->base * nf_;
        group.held = layout.group_held[g];
        result.push_back(group);
    }
    return result;
}

Cell Rows::draw() const {
    check_reference();
    check_pins();
    RowsLayout layout(*this, tech_);
    layout.read();
    layout.match();
    layout.expand();
    Cell cell = layout.build();

    // the count of each group, and the smallest nf that draws the same counts
    const std::vector<Group> taken = groups();
    auto counts = [](const std::vector<Group>& list) {
        std::vector<int> result;
        for (const auto& group : list) result.push_back(group.fingers);
        return result;
    };
    cell.drawn_nf = nf_;
    for (int n = 1; n < nf_; ++n) {
        Rows smaller = *this;
        smaller.nf_ = n;

        // An nf at which some device has no legal count is not the one drawn. Refusals that do
        // not depend on nf have already stopped the draw above.
        std::vector<Group> fewer;
        try {
            fewer = smaller.groups();
        } catch (const ParameterError&) {
            continue;
        }
        if (counts(fewer) == counts(taken)) {
            cell.drawn_nf = n;
            break;
        }
    }
    const Reference& reference = this->reference();
    for (const auto& group : taken) {
        std::string names;
        for (const auto& device : group.devices) names += (names.empty() ? "" : " ") + device;
        const int base = reference.find(group.devices.front())->base;
        cell.notes.push_back(name_ + " group " + names + ": nf " + std::to_string(group.fingers) + " (requested " + std::to_string(nf_) +
                             " x base " + std::to_string(base) +
                             (group.held ? ", held at " + std::to_string(group.fingers) + " because " + finger_reason_
                                     : group.fell_back ? ", fell back to the largest count legal for every device" : "") +
                             ")");
    }
    return cell;
}

}

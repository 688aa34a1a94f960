#include "reference.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <map>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>

namespace baud {

namespace {

// The kit's 5 nm grid, fixed here because the reference is read without the kit's files.
constexpr Coord grid = 5;

const char* const nmos = "sg13_lv_nmos";
const char* const pmos = "sg13_lv_pmos";

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> words(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> out;
    for (std::string word; in >> word;) out.push_back(word);
    return out;
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> out;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        out.push_back(line);
    }
    return out;
}

[[noreturn]] void refuse(const std::string& cell, const std::string& kind, int line, const std::string& text) {
    std::string where = cell + "." + kind;
    if (line > 0) where += " line " + std::to_string(line);
    throw ReferenceError(where + ": " + text);
}

// A reader that takes the text as a C string stops at a NUL and drops the rest,
// so every control byte but tab, LF and CR is refused before the text is read.
void refuse_control_bytes(const std::string& cell, const std::string& kind, const std::string& text) {
    static const char* const names[32] = {"NUL", "SOH", "STX", "ETX", "EOT", "ENQ", "ACK", "BEL", "BS", "HT", "LF",
                                          "VT",  "FF",  "CR",  "SO",  "SI",  "DLE", "DC1", "DC2", "DC3", "DC4", "NAK",
                                          "SYN", "ETB", "CAN", "EM",  "SUB", "ESC", "FS",  "GS",  "RS",  "US"};
    int line = 1;
    for (const char c : text) {
        const auto byte = static_cast<unsigned char>(c);
        if (byte == '\n') {
            ++line;
            continue;
        }
        if (byte == '\t' || byte == '\r' || (byte >= 0x20 && byte != 0x7f)) continue;
        char code[8];
        std::snprintf(code, sizeof code, "0x%02x", byte);
        refuse(cell, kind, line, std::string("the control byte ") + (byte == 0x7f ? "DEL" : names[byte]) + " (" + code + ") is not text");
    }
}

// a value held exactly as digits times a power of ten, so that no rounding hides an off-grid length
struct Decimal {
    std::string digits;
    int exponent = 0;
    bool negative = false;

    bool zero() const { return digits.empty(); }
    bool one() const { return !negative && digits == "1" && exponent == 0; }
};

// digits, an optional fraction and exponent, then u, n or nothing for metres
bool read_decimal(const std::string& text, Decimal& out) {
    std::size_t i = 0;
    out = Decimal{};
    if (i < text.size() && (text[i] == '+' || text[i] == '-')) out.negative = text[i++] == '-';
    std::string whole, fraction;
    while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) whole += text[i++];
    if (i < text.size() && text[i] == '.') {
        ++i;
        while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) fraction += text[i++];
    }
    if (whole.empty() && fraction.empty()) return false;

    int exponent = 0;
    if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
        ++i;
        bool minus = false;
        if (i < text.size() && (text[i] == '+' || text[i] == '-')) minus = text[i++] == '-';
        std::string power;
        while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) power += text[i++];
        if (power.empty() || power.size() > 3) return false;
        exponent = std::stoi(power) * (minus ? -1 : 1);
    }

    const std::string suffix = lower(text.substr(i));
    if (suffix == "u") exponent -= 6;
    else if (suffix == "n") exponent -= 9;
    else if (!suffix.empty()) return false;

    std::string digits = whole + fraction;
    exponent -= static_cast<int>(fraction.size());
    digits.erase(0, std::min(digits.find_first_not_of('0'), digits.size()));
    while (!digits.empty() && digits.back() == '0') {
        digits.pop_back();
        ++exponent;
    }
    out.digits = digits;
    out.exponent = digits.empty() ? 0 : exponent;
    return true;
}

// a length in metres to nm, false when it is not a whole number of nm or too large
bool to_nm(const Decimal& value, Coord& nm) {
    const int shift = value.exponent + 9;
    if (shift < 0 || value.digits.size() + shift > 15) return false;
    nm = std::stoll(value.digits + std::string(shift, '0'));
    return true;
}

// cdl

struct Statement {
    int line = 0;
    std::string text;
};

struct Finger {
    int line = 0;
    std::string name;
    std::string drain, gate, source, bulk;
    std::string kind;
    Coord w = 0, l = 0;
};

struct CdlDevice {
    ReferenceDevice device;
    int line = 0;
    bool numbered = false;
    std::vector<int> numbers;
    std::string first;
};

struct Cdl {
    std::vector<std::string> ports;
    int ports_line = 0;
    std::vector<CdlDevice> devices;
};

std::vector<Statement> statements(const std::string& cell, const std::string& text) {
    std::vector<Statement> out;
    int number = 0;
    for (const std::string& raw : lines_of(text)) {
        ++number;
        const std::string line = trim(raw);
        if (line.empty() || line[0] == '*') continue;
        if (line[0] == '+') {
            if (out.empty()) refuse(cell, "cdl", number, "continuation line '" + line + "' has no line to continue");
            out.back().text += " " + line.substr(1);
            continue;
        }
        out.push_back({number, line});
    }
    return out;
}

Coord length_parameter(const std::string& cell, const Finger& f, const std::string& key, const std::string& text) {
    Decimal value;
    if (!read_decimal(text, value))
        refuse(cell, "cdl", f.line, f.name + " " + key + "=" + text + " is not a length in metres or with a u or n suffix");
    if (value.negative || value.zero()) refuse(cell, "cdl", f.line, f.name + " " + key + "=" + text + " must be more than zero");
    Coord nm = 0;
    if (!to_nm(value, nm) || nm % grid != 0)
        refuse(cell, "cdl", f.line, f.name + " " + key + "=" + text + " is off the " + std::to_string(grid) + " nm grid");
    return nm;
}

Finger read_finger(const std::string& cell, const Statement& s) {
    static const std::regex around_equals(R"(\s*=\s*)");
    const std::vector<std::string> tokens = words(std::regex_replace(s.text, around_equals, "="));
    bool positional = tokens.size() >= 6;
    for (std::size_t i = 0; positional && i < 6; ++i) positional = tokens[i].find('=') == std::string::npos;
    if (!positional)
        refuse(cell, "cdl", s.line, "cannot read '" + s.text + "', an M line is Mname drain gate source bulk model w=.. l=..");

    Finger f;
    f.line = s.line;
    f.name = tokens[0];
    f.drain = tokens[1];
    f.gate = tokens[2];
    f.source = tokens[3];
    f.bulk = tokens[4];
    f.kind = lower(tokens[5]);
    if (f.kind != nmos && f.kind != pmos)
        refuse(cell, "cdl", s.line, f.name + " has the unknown model " + tokens[5] + ", expected " + nmos + " or " + pmos);

    std::map<std::string, std::string> parameters;
    for (std::size_t i = 6; i < tokens.size(); ++i) {
        const auto equals = tokens[i].find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == tokens[i].size())
            refuse(cell, "cdl", s.line, "cannot read '" + tokens[i] + "' in " + f.name + ", expected key=value");
        const std::string key = lower(tokens[i].substr(0, equals));
        if (key != "w" && key != "l" && key != "m" && key != "nf")
            refuse(cell, "cdl", s.line, f.name + " has the unknown parameter " + tokens[i].substr(0, equals) + ", expected w, l, m or nf");
        if (!parameters.emplace(key, tokens[i].substr(equals + 1)).second)
            refuse(cell, "cdl", s.line, f.name + " gives " + key + " twice");
    }

    for (const char* key : {"w", "l"})
        if (!parameters.count(key)) refuse(cell, "cdl", s.line, f.name + " has no " + key);
    // one M line a finger keeps the fingers visible to the cross-check and to LVS
    for (const char* key : {"m", "nf"}) {
        auto it = parameters.find(key);
        if (it == parameters.end()) continue;
        Decimal value;
        if (!read_decimal(it->second, value) || !value.one())
            refuse(cell, "cdl", s.line, f.name + " " + key + "=" + it->second + " must be 1, write one M line a finger");
    }
    f.w = length_parameter(cell, f, "w", parameters["w"]);
    f.l = length_parameter(cell, f, "l", parameters["l"]);

    const std::string supply = f.kind == nmos ? "VSS" : "VDD";
    if (f.bulk != supply)
        refuse(cell, "cdl", s.line, f.name + " bulk " + f.bulk + ", the bulk of " + f.kind + " must be " + supply);
    return f;
}

std::string pair_text(const std::string& a, const std::string& b) { return a + " and " + b; }

bool same_pair(const std::string& a, const std::string& b, const std::string& c, const std::string& d) {
    return (a == c && b == d) || (a == d && b == c);
}

void add_finger(const std::string& cell, Cdl& cdl, const Finger& f) {
    static const std::regex numbered(R"((.+)_([0-9]{1,6}))");
    std::smatch parts;
    const bool has_number = std::regex_match(f.name, parts, numbered);
    const std::string name = has_number ? parts[1].str() : f.name;

    auto it = std::find_if(cdl.devices.begin(), cdl.devices.end(), [&](const CdlDevice& d) { return d.device.name == name; });
    if (it == cdl.devices.end()) {
        CdlDevice d;
        d.device = ReferenceDevice{name, f.kind, f.gate, f.source, f.drain, f.w, f.l, 1, 1};
        d.line = f.line;
        d.numbered = has_number;
        if (has_number) d.numbers.push_back(std::stoi(parts[2].str()));
        d.first = f.name;
        cdl.devices.push_back(d);
        return;
    }

    CdlDevice& d = *it;
    if (!has_number && !d.numbered) refuse(cell, "cdl", f.line, f.name + " is named twice, first at line " + std::to_string(d.line));
    if (!has_number || !d.numbered)
        refuse(cell, "cdl", f.line, f.name + " and " + d.first + " (line " + std::to_string(d.line) + ") name one device both with and without a finger number");
    const int number = std::stoi(parts[2].str());
    if (std::find(d.numbers.begin(), d.numbers.end(), number) != d.numbers.end())
        refuse(cell, "cdl", f.line, "finger " + f.name + " appears twice");
    if (f.kind != d.device.kind)
        refuse(cell, "cdl", f.line, f.name + " is " + f.kind + ", " + d.first + " is " + d.device.kind);
    if (f.gate != d.device.gate)
        refuse(cell, "cdl", f.line, f.name + " has gate " + f.gate + ", " + d.first + " gate " + d.device.gate);
    if (f.l != d.device.l)
        refuse(cell, "cdl", f.line, f.name + " has l " + um(f.l) + " um, " + d.first + " l " + um(d.device.l) + " um");
    if (!same_pair(f.source, f.drain, d.device.source, d.device.drain))
        refuse(cell, "cdl", f.line, f.name + " lies between " + pair_text(f.source, f.drain) + ", " + d.first + " between " + pair_text(d.device.source, d.device.drain));
    d.numbers.push_back(number);
    d.device.w += f.w;
    d.device.fingers += 1;
}

Cdl read_cdl(const std::string& cell, const std::string& text) {
    enum class State { outside, cell, other, ended };
    State state = State::outside;
    std::string open_name;
    int open_line = 0;
    bool found = false;
    Cdl cdl;

    for (const Statement& s : statements(cell, text)) {
        const std::vector<std::string> tokens = words(s.text);
        const std::string keyword = lower(tokens[0]);
        if (state == State::ended) refuse(cell, "cdl", s.line, "cannot read '" + s.text + "' after .END");

        if (keyword == ".subckt") {
            if (state != State::outside)
                refuse(cell, "cdl", s.line, ".SUBCKT inside .SUBCKT " + open_name + " (line " + std::to_string(open_line) + "), which has no .ENDS before it");
            if (tokens.size() < 2) refuse(cell, "cdl", s.line, ".SUBCKT without a name");
            open_name = tokens[1];
            open_line = s.line;
            if (open_name != cell) {
                state = State::other;
                continue;
            }
            if (found) refuse(cell, "cdl", s.line, "a second .SUBCKT " + cell);
            found = true;
            state = State::cell;
            cdl.ports_line = s.line;
            std::set<std::string> seen;
            for (std::size_t i = 2; i < tokens.size(); ++i) {
                if (tokens[i].find('=') != std::string::npos) refuse(cell, "cdl", s.line, "cannot read the port '" + tokens[i] + "'");
                if (!seen.insert(tokens[i]).second) refuse(cell, "cdl", s.line, "port " + tokens[i] + " appears twice");
                cdl.ports.push_back(tokens[i]);
            }
            continue;
        }

        if (keyword == ".ends") {
            if (state == State::outside) refuse(cell, "cdl", s.line, ".ENDS with no .SUBCKT open");
            if (tokens.size() > 2 || (tokens.size() == 2 && tokens[1] != open_name))
                refuse(cell, "cdl", s.line, "cannot read '" + s.text + "', the open subcircuit is " + open_name);
            state = State::outside;
            continue;
        }

        if (state == State::other) continue;

        if (state == State::outside) {
            if (keyword == ".end" && tokens.size() == 1) {
                state = State::ended;
                continue;
            }
            refuse(cell, "cdl", s.line, "cannot read '" + s.text + "' outside a subcircuit");
        }

        if (keyword[0] != 'm') refuse(cell, "cdl", s.line, "cannot read '" + s.text + "', the reader takes only M lines");
        add_finger(cell, cdl, read_finger(cell, s));
    }

    if (state == State::cell || state == State::other)
        refuse(cell, "cdl", open_line, ".SUBCKT " + open_name + " has no .ENDS");
    if (!found) refuse(cell, "cdl", 0, "no .SUBCKT " + cell);

    for (const CdlDevice& d : cdl.devices) {
        if (!d.numbered) continue;
        std::vector<int> numbers = d.numbers;
        std::sort(numbers.begin(), numbers.end());
        for (std::size_t i = 0; i < numbers.size(); ++i)
            if (numbers[i] != static_cast<int>(i) + 1)
                refuse(cell, "cdl", d.line, "the fingers of " + d.device.name + " are not numbered 1 to " + std::to_string(numbers.size()));
    }
    return cdl;
}

// description

struct Value {
    enum class Type { string, integer, number, boolean, strings };
    Type type = Type::string;
    int line = 0;
    std::string written;
    std::string text;
    long long integer = 0;
    double number = 0;
    bool flag = false;
    std::vector<std::string> strings;
};

struct Table {
    std::string name;
    bool array = false;
    int line = 0;
    std::map<std::string, Value> values;
};

class LineReader {
public:
    LineReader(const std::string& cell, int number, const std::string& line) : cell_(cell), number_(number), line_(line) {}

    void space() {
        while (at < line_.size() && (line_[at] == ' ' || line_[at] == '\t')) ++at;
    }
    bool end() {
        space();
        return at == line_.size() || line_[at] == '#';
    }
    bool take(char c) {
        space();
        if (at < line_.size() && line_[at] == c) {
            ++at;
            return true;
        }
        return false;
    }
    [[noreturn]] void fail(const std::string& why) const { refuse(cell_, "toml", number_, "cannot read '" + trim(line_) + "', " + why); }

    std::string bare_key() {
        space();
        const std::size_t start = at;
        while (at < line_.size() && (std::isalnum(static_cast<unsigned char>(line_[at])) || line_[at] == '_' || line_[at] == '-')) ++at;
        if (at == start) fail("expected a bare key");
        return line_.substr(start, at - start);
    }

    std::string string() {
        space();
        if (at == line_.size() || (line_[at] != '"' && line_[at] != '\'')) fail("expected a string");
        const char quote = line_[at++];
        std::string out;
        while (true) {
            if (at == line_.size()) fail("a string is not closed");
            const char c = line_[at++];
            if (c == quote) return out;
            if (c != '\\' || quote == '\'') {
                out += c;
                continue;
            }
            if (at == line_.size()) fail("a string is not closed");
            const char escaped = line_[at++];
            if (escaped == '"' || escaped == '\\') out += escaped;
            else if (escaped == 'n') out += '\n';
            else if (escaped == 't') out += '\t';
            else fail(std::string("the escape \\") + escaped + " is not read");
        }
    }

    Value value() {
        space();
        Value v;
        v.line = number_;
        const std::size_t start = at;
        if (at == line_.size()) fail("the value is missing");
        const char c = line_[at];
        if (c == '"' || c == '\'') {
            v.type = Value::Type::string;
            v.text = string();
        } else if (c == '[') {
            ++at;
            v.type = Value::Type::strings;
            if (!take(']')) {
                do {
                    space();
                    if (at < line_.size() && line_[at] == ']') break;
                    v.strings.push_back(string());
                } while (take(','));
                if (!take(']')) fail("expected a one-line array of strings");
            }
        } else {
            while (at < line_.size() && line_[at] != ' ' && line_[at] != '\t' && line_[at] != '#') ++at;
            number_or_word(line_.substr(start, at - start), v);
        }
        v.written = line_.substr(start, at - start);
        return v;
    }

    std::size_t at = 0;

private:
    void number_or_word(const std::string& word, Value& v) {
        static const std::regex integer(R"([+-]?(0|[1-9][0-9]*))");
        static const std::regex number(R"([+-]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?)");
        if (word == "true" || word == "false") {
            v.type = Value::Type::boolean;
            v.flag = word == "true";
            return;
        }
        const char* first = word.data() + (!word.empty() && word[0] == '+' ? 1 : 0);
        const char* last = word.data() + word.size();
        if (std::regex_match(word, integer)) {
            v.type = Value::Type::integer;
            if (std::from_chars(first, last, v.integer).ptr != last) fail("the integer " + word + " is out of range");
            return;
        }
        if (std::regex_match(word, number)) {
            v.type = Value::Type::number;
            // from_chars ignores the locale, which a host program such as KLayout may have set
            const auto result = std::from_chars(first, last, v.number);
            if (result.ptr != last || result.ec != std::errc() || !std::isfinite(v.number)) fail("the number " + word + " is out of range");
            return;
        }
        fail("'" + word + "' is not a string, integer, float, boolean or array of strings");
    }

    const std::string& cell_;
    int number_;
    const std::string& line_;
};

std::vector<Table> read_description(const std::string& cell, const std::string& text) {
    std::vector<Table> tables(1);
    std::set<std::string> single_tables, array_tables;
    int number = 0;
    for (const std::string& line : lines_of(text)) {
        ++number;
        LineReader reader(cell, number, line);
        if (reader.end()) continue;

        if (reader.take('[')) {
            Table table;
            table.line = number;
            table.array = reader.at < line.size() && line[reader.at] == '[';
            if (table.array) ++reader.at;
            table.name = reader.bare_key();
            while (reader.take('.')) table.name += "." + reader.bare_key();
            if (!reader.take(']') || (table.array && !(reader.at < line.size() && line[reader.at++] == ']')))
                reader.fail("expected a table header");
            if (!reader.end()) reader.fail("text follows the header");
            if (table.array ? single_tables.count(table.name) : (single_tables.count(table.name) || array_tables.count(table.name)))
                reader.fail("table " + table.name + " is defined again");
            (table.array ? array_tables : single_tables).insert(table.name);
            tables.push_back(table);
            continue;
        }

        const std::string key = reader.bare_key();
        if (!reader.take('=')) reader.fail("expected key = value");
        Value value = reader.value();
        if (!reader.end()) reader.fail("text follows the value");
        if (!tables.back().values.emplace(key, value).second) reader.fail("key " + key + " is given twice in its table");
    }
    return tables;
}

struct DescribedDevice {
    std::string name;
    std::string kind;
    const Value* w_um = nullptr;
    int base = 1;
    int line = 0;
};

const Value& entry(const std::string& cell, const Table& table, const std::string& key, Value::Type type, const std::string& type_name) {
    auto it = table.values.find(key);
    if (it == table.values.end()) refuse(cell, "toml", table.line, "[[" + table.name + "]] has no " + key);
    const bool number = type == Value::Type::number && it->second.type == Value::Type::integer;
    if (it->second.type != type && !number) refuse(cell, "toml", it->second.line, key + " = " + it->second.written + " is not " + type_name);
    return it->second;
}

std::vector<DescribedDevice> described_devices(const std::string& cell, const std::vector<Table>& tables) {
    const Table& root = tables.front();
    auto name = root.values.find("name");
    if (name == root.values.end()) refuse(cell, "toml", 0, "name is missing");
    if (name->second.type != Value::Type::string || name->second.text != cell)
        refuse(cell, "toml", name->second.line, "name = " + name->second.written + " is not \"" + cell + "\"");

    std::vector<DescribedDevice> out;
    for (const Table& table : tables) {
        if (table.name != "device") continue;
        if (!table.array) refuse(cell, "toml", table.line, "devices are listed as [[device]], not [device]");
        for (const auto& [key, value] : table.values)
            if (key != "name" && key != "names" && key != "kind" && key != "w_um" && key != "base_fingers")
                refuse(cell, "toml", value.line, "[[device]] takes name or names, kind, w_um and base_fingers, not " + key);

        std::vector<std::string> names;
        if (table.values.count("name") && table.values.count("names"))
            refuse(cell, "toml", table.line, "[[device]] gives both name and names");
        if (table.values.count("names")) {
            names = entry(cell, table, "names", Value::Type::strings, "an array of strings").strings;
            if (names.empty()) refuse(cell, "toml", table.values.at("names").line, "names is empty");
        } else {
            names.push_back(entry(cell, table, "name", Value::Type::string, "a string").text);
        }

        DescribedDevice d;
        d.line = table.line;
        d.kind = entry(cell, table, "kind", Value::Type::string, "a string").text;
        d.w_um = &entry(cell, table, "w_um", Value::Type::number, "a number");
        const Value& base = entry(cell, table, "base_fingers", Value::Type::integer, "an integer");
        if (base.integer < 1) refuse(cell, "toml", base.line, "base_fingers = " + base.written + " must be at least 1");
        if (base.integer > std::numeric_limits<int>::max()) refuse(cell, "toml", base.line, "base_fingers = " + base.written + " is out of range");
        d.base = static_cast<int>(base.integer);
        for (const std::string& n : names) {
            d.name = n;
            out.push_back(d);
        }
    }
    return out;
}

struct DescribedPin {
    std::string name;
    Direction direction = Direction::input;
    int line = 0;
};

std::vector<DescribedPin> described_pins(const std::string& cell, const std::vector<Table>& tables) {
    std::vector<DescribedPin> out;
    for (const Table& table : tables) {
        if (table.name != "pin") continue;
        if (!table.array) refuse(cell, "toml", table.line, "pins are listed as [[pin]], not [pin]");
        for (const auto& [key, value] : table.values)
            if (key != "name" && key != "direction" && key != "function")
                refuse(cell, "toml", value.line, "[[pin]] takes name, direction and function, not " + key);

        const Value& name = entry(cell, table, "name", Value::Type::string, "a string");
        const Value& direction = entry(cell, table, "direction", Value::Type::string, "a string");
        DescribedPin pin{name.text, Direction::input, name.line};
        if (direction.text == "output") pin.direction = Direction::output;
        else if (direction.text != "input")
            refuse(cell, "toml", direction.line, "pin " + name.text + " direction = " + direction.written + " is not \"input\" or \"output\"");
        out.push_back(pin);
    }
    return out;
}

// The pins of the description are the ports of the CDL less the supplies, which every cell draws as its rails.
std::vector<ReferencePin> compare_pins(const std::string& cell, const Cdl& cdl, const std::vector<DescribedPin>& described) {
    for (const char* supply : {"VDD", "VSS"})
        if (std::find(cdl.ports.begin(), cdl.ports.end(), supply) == cdl.ports.end())
            refuse(cell, "cdl", cdl.ports_line, ".SUBCKT " + cell + " has no port " + supply + ", which every cell draws as a rail");

    std::string port_list;
    for (const std::string& port : cdl.ports) port_list += (port_list.empty() ? "" : " ") + port;
    std::vector<ReferencePin> out;
    std::set<std::string> seen;
    for (const DescribedPin& pin : described) {
        if (is_supply(pin.name))
            refuse(cell, "toml", pin.line, "pin " + pin.name + " is a supply, which the cell draws as its rail and the description does not list");
        if (!seen.insert(pin.name).second) refuse(cell, "toml", pin.line, "pin " + pin.name + " is described twice");
        if (std::find(cdl.ports.begin(), cdl.ports.end(), pin.name) == cdl.ports.end())
            refuse(cell, "toml", pin.line, "pin " + pin.name + " is not a port of " + cell + ".cdl, whose .SUBCKT line (line " +
                                               std::to_string(cdl.ports_line) + ") names " + port_list);
        out.push_back({pin.name, pin.direction});
    }
    for (const std::string& port : cdl.ports)
        if (!is_supply(port) && !seen.count(port)) refuse(cell, "cdl", cdl.ports_line, "port " + port + " is in no [[pin]] of " + cell + ".toml");
    return out;
}

// w_um exactly in nm, false when it is negative or not a whole number of nm
bool described_nm(const Value& w_um, Coord& nm) {
    Decimal value;
    if (!read_decimal(w_um.written, value) || value.negative) return false;
    if (!value.zero()) value.exponent -= 6;
    return to_nm(value, nm);
}

std::string describe(const ReferenceDevice& d) {
    return d.name + " (" + d.kind + ", gate " + d.gate + ", between " + pair_text(d.source, d.drain) + ")";
}

}

const ReferenceDevice* Reference::find(const std::string& name) const {
    for (const ReferenceDevice& d : devices)
        if (d.name == name) return &d;
    return nullptr;
}

const ReferencePin* Reference::pin(const std::string& name) const {
    for (const ReferencePin& p : pins)
        if (p.name == name) return &p;
    return nullptr;
}

bool is_supply(const std::string& net) { return net == "VDD" || net == "VSS"; }

Reference parse_reference(const std::string& cell, const std::string& cdl_text, const std::string& description_text) {
    refuse_control_bytes(cell, "cdl", cdl_text);
    refuse_control_bytes(cell, "toml", description_text);
    const Cdl cdl = read_cdl(cell, cdl_text);
    const std::vector<Table> tables = read_description(cell, description_text);
    const std::vector<DescribedDevice> described = described_devices(cell, tables);
    const std::vector<ReferencePin> pins = compare_pins(cell, cdl, described_pins(cell, tables));

    // cross-check
    std::map<std::string, const DescribedDevice*> by_name;
    for (const DescribedDevice& d : described) {
        if (!by_name.emplace(d.name, &d).second) refuse(cell, "toml", d.line, d.name + " is described twice");
        const bool in_cdl = std::any_of(cdl.devices.begin(), cdl.devices.end(), [&](const CdlDevice& c) { return c.device.name == d.name; });
        if (!in_cdl) refuse(cell, "toml", d.line, d.name + " is not in " + cell + ".cdl");
    }

    Reference out;
    out.cell = cell;
    out.ports = cdl.ports;
    out.pins = pins;
    for (const CdlDevice& c : cdl.devices) {
        auto it = by_name.find(c.device.name);
        if (it == by_name.end()) refuse(cell, "cdl", c.line, c.device.name + " is in no [[device]] of " + cell + ".toml");
        const DescribedDevice& d = *it->second;
        if (d.kind != c.device.kind)
            refuse(cell, "toml", d.line, c.device.name + " kind " + d.kind + " differs from " + c.device.kind + " in " + cell + ".cdl");
        if (!(std::abs(d.w_um->number) < 1e6)) refuse(cell, "toml", d.w_um->line, c.device.name + " w_um = " + d.w_um->written + " is out of range");
        Coord described_w = 0;
        if (!described_nm(*d.w_um, described_w) || described_w != c.device.w)
            refuse(cell, "toml", d.w_um->line, c.device.name + " w_um = " + d.w_um->written + " is not the total of its fingers in " + cell + ".cdl, " +
                                                   um(c.device.w) + " um");
        ReferenceDevice device = c.device;
        device.base = d.base;
        out.devices.push_back(device);
    }
    return out;
}

const Reference& reference(const std::string& cell) {
    static std::mutex guard;
    static std::map<std::string, Reference> cache;
    std::lock_guard<std::mutex> lock(guard);
    auto found = cache.find(cell);
    if (found != cache.end()) return found->second;

    const std::string* cdl = cell_text(cell, "cdl");
    if (!cdl) refuse(cell, "cdl", 0, "no reference netlist is built into the library for cell " + cell);
    const std::string* description = cell_text(cell, "toml");
    if (!description) refuse(cell, "toml", 0, "no description is built into the library for cell " + cell);
    return cache.emplace(cell, parse_reference(cell, *cdl, *description)).first->second;
}

std::vector<int> maximum_matching(const std::vector<std::vector<int>>& candidates, int right_count) {
    for (const auto& list : candidates)
        for (int r : list)
            if (r < 0 || r >= right_count) throw ParameterError("maximum_matching: candidate " + std::to_string(r) + " is outside 0 to " + std::to_string(right_count - 1));

    std::vector<int> left_of(right_count, -1);
    std::vector<char> visited;

    // depth-first search for an augmenting path from left-hand item i
    std::function<bool(int)> augment = [&](int i) {
        for (int r : candidates[i]) {
            if (visited[r]) continue;
            visited[r] = 1;
            if (left_of[r] < 0 || augment(left_of[r])) {
                left_of[r] = i;
                return true;
            }
        }
        return false;
    };
    for (std::size_t i = 0; i < candidates.size(); ++i) {
        visited.assign(right_count, 0);
        augment(static_cast<int>(i));
    }

    std::vector<int> right_of(candidates.size(), -1);
    for (int r = 0; r < right_count; ++r)
        if (left_of[r] >= 0) right_of[left_of[r]] = r;
    return right_of;
}

std::vector<const ReferenceDevice*> match_declaration(const Reference& reference, const std::vector<DeclaredDevice>& declared) {
    const auto& devices = reference.devices;
    std::vector<std::vector<int>> candidates(declared.size());
    for (std::size_t i = 0; i < declared.size(); ++i) {
        const DeclaredDevice& d = declared[i];
        for (std::size_t r = 0; r < devices.size(); ++r)
            if (devices[r].kind == d.kind && devices[r].gate == d.gate && same_pair(d.left, d.right, devices[r].source, devices[r].drain))
                candidates[i].push_back(static_cast<int>(r));
    }
    const std::vector<int> match = maximum_matching(candidates, static_cast<int>(devices.size()));

    std::vector<const ReferenceDevice*> out;
    std::vector<char> used(devices.size(), 0);
    std::vector<std::string> extra;
    for (std::size_t i = 0; i < declared.size(); ++i) {
        if (match[i] < 0) {
            const DeclaredDevice& d = declared[i];
            extra.push_back(d.where + " (gate " + d.gate + ", between " + pair_text(d.left, d.right) + ") matches no device of the reference");
            out.push_back(nullptr);
            continue;
        }
        used[match[i]] = 1;
        out.push_back(&devices[match[i]]);
    }
    std::vector<std::string> faults;
    for (std::size_t r = 0; r < devices.size(); ++r)
        if (!used[r]) faults.push_back(describe(devices[r]) + " is not in the declaration");
    faults.insert(faults.end(), extra.begin(), extra.end());

    if (!faults.empty()) {
        std::string text = reference.cell + ": the declaration differs from the reference";
        for (std::size_t i = 0; i < faults.size(); ++i) text += (i == 0 ? ": " : "; ") + faults[i];
        throw ReferenceError(text);
    }
    return out;
}

}

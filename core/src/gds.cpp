#include "gds.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <vector>

namespace baud {

namespace {

class Stream {
public:
    void record(std::uint8_t type, std::uint8_t datatype, const std::vector<std::uint8_t>& payload) {
        std::size_t length = payload.size() + 4;
        bytes.push_back(static_cast<std::uint8_t>(length >> 8));
        bytes.push_back(static_cast<std::uint8_t>(length & 0xff));
        bytes.push_back(type);
        bytes.push_back(datatype);
        bytes.insert(bytes.end(), payload.begin(), payload.end());
    }

    void shorts(std::uint8_t type, const std::vector<std::int16_t>& values) {
        std::vector<std::uint8_t> p;
        for (auto v : values) {
            p.push_back(static_cast<std::uint8_t>((v >> 8) & 0xff));
            p.push_back(static_cast<std::uint8_t>(v & 0xff));
        }
        record(type, 0x02, p);
    }

    void ints(std::uint8_t type, const std::vector<std::int32_t>& values) {
        std::vector<std::uint8_t> p;
        for (auto v : values)
            for (int shift = 24; shift >= 0; shift -= 8) p.push_back(static_cast<std::uint8_t>((static_cast<std::uint32_t>(v) >> shift) & 0xff));
        record(type, 0x03, p);
    }

    void text(std::uint8_t type, std::string s) {
        if (s.size() % 2) s.push_back('\0');
        record(type, 0x06, std::vector<std::uint8_t>(s.begin(), s.end()));
    }

    void reals(std::uint8_t type, const std::vector<double>& values) {
        std::vector<std::uint8_t> p;
        for (double v : values) {
            auto r = real8(v);
            p.insert(p.end(), r.begin(), r.end());
        }
        record(type, 0x05, p);
    }

    void bare(std::uint8_t type) { record(type, 0x00, {}); }

    std::vector<std::uint8_t> bytes;

private:
    // excess-64 base-16 real of the GDSII format
    static std::vector<std::uint8_t> real8(double value) {
        std::vector<std::uint8_t> out(8, 0);
        if (value == 0.0) return out;
        std::uint8_t sign = value < 0 ? 0x80 : 0;
        value = std::fabs(value);
        int exponent = 64;
        while (value >= 1.0) {
            value /= 16.0;
            ++exponent;
        }
        while (value < 1.0 / 16.0) {
            value *= 16.0;
            --exponent;
        }
        std::uint64_t mantissa = static_cast<std::uint64_t>(std::llround(value * std::pow(2.0, 56)));
        out[0] = sign | static_cast<std::uint8_t>(exponent);
        for (int i = 1; i < 8; ++i) out[i] = static_cast<std::uint8_t>((mantissa >> (8 * (7 - i))) & 0xff);
        return out;
    }
};

constexpr std::uint8_t HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04,
                       BGNSTR = 0x05, STRNAME = 0x06, ENDSTR = 0x07, BOUNDARY = 0x08, TEXT = 0x0c,
                       LAYER = 0x0d, DATATYPE = 0x0e, XY = 0x10, ENDEL = 0x11, TEXTTYPE = 0x16,
                       PRESENTATION = 0x17, STRING = 0x19;

}

void write_gds(const Cell& cell, const Tech& t, const std::string& path) {
    Stream s;
    // fixed time stamps keep a rebuild bit-identical
    const std::vector<std::int16_t> stamp{1970, 1, 1, 0, 0, 0, 1970, 1, 1, 0, 0, 0};
    s.shorts(HEADER, {600});
    s.shorts(BGNLIB, stamp);
    s.text(LIBNAME, "baud_slice");
    s.reals(UNITS, {0.001, 1e-9});
    s.shorts(BGNSTR, stamp);
    s.text(STRNAME, cell.name);

    for (const auto& shape : cell.shapes) {
        if (shape.box.empty()) continue;
        LayerNumber n = t.layer(shape.layer, shape.purpose);
        const Rect& r = shape.box;
        s.bare(BOUNDARY);
        s.shorts(LAYER, {static_cast<std::int16_t>(n.layer)});
        s.shorts(DATATYPE, {static_cast<std::int16_t>(n.datatype)});
        s.ints(XY, {static_cast<std::int32_t>(r.x0), static_cast<std::int32_t>(r.y0),
                    static_cast<std::int32_t>(r.x1), static_cast<std::int32_t>(r.y0),
                    static_cast<std::int32_t>(r.x1), static_cast<std::int32_t>(r.y1),
                    static_cast<std::int32_t>(r.x0), static_cast<std::int32_t>(r.y1),
                    static_cast<std::int32_t>(r.x0), static_cast<std::int32_t>(r.y0)});
        s.bare(ENDEL);
    }

    for (const auto& label : cell.labels) {
        LayerNumber n = t.layer(label.layer, label.purpose);
        s.bare(TEXT);
        s.shorts(LAYER, {static_cast<std::int16_t>(n.layer)});
        s.shorts(TEXTTYPE, {static_cast<std::int16_t>(n.datatype)});
        s.record(PRESENTATION, 0x01, {0x00, 0x05});
        s.ints(XY, {static_cast<std::int32_t>(label.x), static_cast<std::int32_t>(label.y)});
        s.text(STRING, label.text);
        s.bare(ENDEL);
    }

    s.bare(ENDSTR);
    s.bare(ENDLIB);

    std::ofstream out(path, std::ios::binary);
    if (!out) throw std::runtime_error("cannot write " + path);
    out.write(reinterpret_cast<const char*>(s.bytes.data()), static_cast<std::streamsize>(s.bytes.size()));
    if (!out) throw std::runtime_error("cannot write " + path);
}

}

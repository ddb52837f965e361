#include "gds/gds.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace weftpad::gds {

namespace {

// record types, each with its data type in the low byte
enum : std::uint16_t {
    HEADER = 0x0002,
    BGNLIB = 0x0102,
    LIBNAME = 0x0206,
    UNITS = 0x0305,
    ENDLIB = 0x0400,
    BGNSTR = 0x0502,
    STRNAME = 0x0606,
    ENDSTR = 0x0700,
    BOUNDARY = 0x0800,
    SREF = 0x0A00,
    TEXT = 0x0C00,
    LAYER = 0x0D02,
    DATATYPE = 0x0E02,
    XY = 0x1003,
    ENDEL = 0x1100,
    SNAME = 0x1206,
    TEXTTYPE = 0x1602,
    STRING = 0x1906,
    STRANS = 0x1A01,
    ANGLE = 0x1C05,
};

constexpr int stream_version = 600;
constexpr double user_unit = 1e-3;       // database unit in um
constexpr double database_unit = 1e-9;   // database unit in metres
constexpr std::size_t max_record = 65534;  // 16-bit length field, even lengths only

// fixed modification and access times
constexpr std::int16_t timestamps[12] = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

[[noreturn]] void fail(const std::string& what) { throw std::runtime_error("gds: " + what); }

// twice the area of a 32-bit ring can overflow 64 bits
__extension__ typedef __int128 Wide;

// validation

bool fits32(Coord v) {
    return v >= std::numeric_limits<std::int32_t>::min() && v <= std::numeric_limits<std::int32_t>::max();
}

std::string where(const Structure& s) { return "structure '" + s.name + "'"; }

void check_number(int value, const char* what, const std::string& context) {
    if (value < 0 || value > 32767)
        fail(context + ": " + what + " " + std::to_string(value) + " is outside 0..32767");
}

void check_string(const std::string& value, const char* what, const std::string& context) {
    if (value.empty()) fail(context + ": empty " + what);
    if (value.find('\0') != std::string::npos) fail(context + ": " + what + " holds a NUL byte");
    if (value.size() > max_record - 4) fail(context + ": " + what + " is too long for one record");
}

void check_point(const Point& p, const std::string& context) {
    if (!fits32(p.x) || !fits32(p.y))
        fail(context + ": point " + std::to_string(p.x) + "," + std::to_string(p.y) +
             " is outside the 32-bit range of GDS");
}

void check(const Library& library) {
    check_string(library.name, "library name", "library");
    std::set<std::string> names;
    for (const Structure& s : library.structures) {
        check_string(s.name, "structure name", "library '" + library.name + "'");
        if (!names.insert(s.name).second) fail("library '" + library.name + "': structure '" + s.name + "' twice");
        for (const Boundary& b : s.boundaries) {
            std::string context = where(s) + ", boundary on " + std::to_string(b.layer) + "/" +
                                  std::to_string(b.datatype);
            check_number(b.layer, "layer", context);
            check_number(b.datatype, "datatype", context);
            for (const Point& p : b.points) check_point(p, context);
            const std::size_t n = normalised_ring(b.points).size();
            if (n < 3) fail(context + ": " + std::to_string(n) + " points, a boundary needs 3 at least");
            if (n > max_boundary_points)
                fail(context + ": " + std::to_string(n) + " points, more than the " +
                     std::to_string(max_boundary_points) + " that one GDS boundary can hold");
        }
        for (const Text& t : s.texts) {
            std::string context = where(s) + ", text '" + t.string + "'";
            check_number(t.layer, "layer", context);
            check_number(t.texttype, "texttype", context);
            check_string(t.string, "string", context);
            check_point(t.at, context);
        }
        for (const Reference& r : s.references) {
            std::string context = where(s) + ", reference to '" + r.structure + "'";
            check_string(r.structure, "structure name", context);
            if (r.angle != 0 && r.angle != 90 && r.angle != 180 && r.angle != 270)
                fail(context + ": angle " + std::to_string(r.angle) + " is not 0, 90, 180 or 270");
            check_point(r.at, context);
        }
    }
    for (const Copied& c : library.copied) {
        check_string(c.name, "structure name", "library '" + library.name + "'");
        if (!names.insert(c.name).second) fail("library '" + library.name + "': structure '" + c.name + "' twice");
        if (c.records.size() < 8 || c.records.size() % 2 != 0)
            fail("library '" + library.name + "': the records of copied structure '" + c.name + "' are cut short");
    }
}

// element order

bool point_less(const Point& a, const Point& b) { return std::tie(a.x, a.y) < std::tie(b.x, b.y); }
bool point_equal(const Point& a, const Point& b) { return a.x == b.x && a.y == b.y; }

bool points_less(const std::vector<Point>& a, const std::vector<Point>& b) {
    return std::lexicographical_compare(a.begin(), a.end(), b.begin(), b.end(), point_less);
}

// elements as written
struct Sorted {
    std::vector<Boundary> boundaries;
    std::vector<Text> texts;
    std::vector<Reference> references;
};

Sorted sorted(const Structure& s) {
    Sorted out;
    out.boundaries.reserve(s.boundaries.size());
    for (const Boundary& b : s.boundaries) out.boundaries.push_back({b.layer, b.datatype, normalised_ring(b.points)});
    std::sort(out.boundaries.begin(), out.boundaries.end(), [](const Boundary& a, const Boundary& b) {
        if (a.layer != b.layer) return a.layer < b.layer;
        if (a.datatype != b.datatype) return a.datatype < b.datatype;
        return points_less(a.points, b.points);
    });
    out.texts = s.texts;
    std::sort(out.texts.begin(), out.texts.end(), [](const Text& a, const Text& b) {
        return std::tie(a.layer, a.texttype, a.string, a.at.x, a.at.y) <
               std::tie(b.layer, b.texttype, b.string, b.at.x, b.at.y);
    });
    out.references = s.references;
    std::sort(out.references.begin(), out.references.end(), [](const Reference& a, const Reference& b) {
        return std::tie(a.structure, a.at.x, a.at.y, a.mirror_x, a.angle) <
               std::tie(b.structure, b.at.x, b.at.y, b.mirror_x, b.angle);
    });
    return out;
}

// record writer

class Records {
public:
    void begin(std::uint16_t type, std::size_t payload) {
        if (payload + 4 > max_record) fail("record too long");  // check() catches this first
        put16(static_cast<std::uint16_t>(payload + 4));
        put16(type);
    }
    void empty(std::uint16_t type) { begin(type, 0); }
    void int2(std::uint16_t type, std::initializer_list<std::int16_t> values) {
        begin(type, 2 * values.size());
        for (std::int16_t v : values) put16(static_cast<std::uint16_t>(v));
    }
    void stamps(std::uint16_t type, const std::int16_t (&values)[12]) {
        begin(type, 24);
        for (std::int16_t v : values) put16(static_cast<std::uint16_t>(v));
    }
    void real8(std::uint16_t type, std::initializer_list<double> values) {
        begin(type, 8 * values.size());
        for (double v : values) {
            std::uint64_t bits = encode_real(v);
            for (int shift = 56; shift >= 0; shift -= 8) bytes_.push_back(static_cast<char>((bits >> shift) & 0xFF));
        }
    }
    void string(std::uint16_t type, const std::string& value) {
        std::size_t padded = value.size() + (value.size() % 2);
        begin(type, padded);
        bytes_ += value;
        if (padded != value.size()) bytes_.push_back('\0');
    }
    void xy(const std::vector<Point>& points, bool close) {
        std::size_t n = points.size() + (close ? 1 : 0);
        begin(XY, 8 * n);
        for (const Point& p : points) put_point(p);
        if (close) put_point(points.front());
    }
    void raw(const std::string& records) { bytes_ += records; }
    const std::string& bytes() const { return bytes_; }

private:
    void put16(std::uint16_t v) {
        bytes_.push_back(static_cast<char>(v >> 8));
        bytes_.push_back(static_cast<char>(v & 0xFF));
    }
    void put32(std::int32_t v) {
        auto u = static_cast<std::uint32_t>(v);
        for (int shift = 24; shift >= 0; shift -= 8) bytes_.push_back(static_cast<char>((u >> shift) & 0xFF));
    }
    void put_point(const Point& p) {
        put32(static_cast<std::int32_t>(p.x));
        put32(static_cast<std::int32_t>(p.y));
    }
    std::string bytes_;
};

std::string escaped(const std::string& value) {
    static const char* hex = "0123456789ABCDEF";
    std::string out;
    for (char c : value) {
        auto u = static_cast<unsigned char>(c);
        if (u >= 0x21 && u <= 0x7E && u != '%') {
            out.push_back(c);
        } else {
            out.push_back('%');
            out.push_back(hex[u >> 4]);
            out.push_back(hex[u & 0xF]);
        }
    }
    return out;
}

std::string point_text(const Point& p) { return std::to_string(p.x) + "," + std::to_string(p.y); }

}  // namespace

std::uint64_t encode_real(double value) {
    if (!std::isfinite(value)) fail("cannot encode a real that is not finite");
    if (value == 0.0) return 0;
    std::uint64_t sign = 0;
    if (value < 0) {
        sign = std::uint64_t{1} << 63;
        value = -value;
    }
    // 53 mantissa bits of the binary fraction in [0.5, 1)
    int power = 0;
    double fraction = std::frexp(value, &power);
    auto m53 = static_cast<std::uint64_t>(std::ldexp(fraction, 53));
    // GDS wants M * 16^(E - 64) / 2^56 with a non-zero first hex digit, so m53 is shifted left by 0 to 3
    int e16 = (power + 3 >= 0) ? (power + 3) / 4 : -((-(power + 3) + 3) / 4);  // floor((power + 3) / 4)
    int shift = power + 3 - 4 * e16;
    std::uint64_t mantissa = m53 << shift;
    int exponent = e16 + 64;
    if (exponent < 0 || exponent > 127) fail("real " + std::to_string(value) + " is outside the range of GDS reals");
    return sign | (static_cast<std::uint64_t>(exponent) << 56) | mantissa;
}

double decode_real(std::uint64_t bits) {
    std::uint64_t mantissa = bits & ((std::uint64_t{1} << 56) - 1);
    int exponent = static_cast<int>((bits >> 56) & 0x7F) - 64;
    double value = std::ldexp(static_cast<double>(mantissa), 4 * exponent - 56);
    return (bits >> 63) ? -value : value;
}

std::vector<Point> normalised_ring(const std::vector<Point>& ring) {
    for (const Point& p : ring) check_point(p, "ring");
    std::vector<Point> points;
    points.reserve(ring.size());
    for (const Point& p : ring)
        if (points.empty() || !point_equal(points.back(), p)) points.push_back(p);
    while (points.size() > 1 && point_equal(points.front(), points.back())) points.pop_back();
    if (points.empty()) return points;

    // direction by signed area
    Wide twice_area = 0;
    for (std::size_t i = 0; i < points.size(); ++i) {
        const Point& a = points[i];
        const Point& b = points[(i + 1) % points.size()];
        twice_area += static_cast<Wide>(a.x) * b.y - static_cast<Wide>(b.x) * a.y;
    }
    std::vector<std::vector<Point>> directions;
    if (twice_area >= 0) directions.push_back(points);
    if (twice_area <= 0) directions.emplace_back(points.rbegin(), points.rend());

    // smallest reading from the lowest point
    auto lower = [](const Point& a, const Point& b) { return std::tie(a.y, a.x) < std::tie(b.y, b.x); };
    const Point lowest = *std::min_element(points.begin(), points.end(), lower);
    std::vector<Point> best;
    for (const std::vector<Point>& seq : directions) {
        for (std::size_t i = 0; i < seq.size(); ++i) {
            if (!point_equal(seq[i], lowest)) continue;
            std::vector<Point> rotated(seq.begin() + static_cast<std::ptrdiff_t>(i), seq.end());
            rotated.insert(rotated.end(), seq.begin(), seq.begin() + static_cast<std::ptrdiff_t>(i));
            if (best.empty() ||
                std::lexicographical_compare(rotated.begin(), rotated.end(), best.begin(), best.end(), lower))
                best = std::move(rotated);
        }
    }
    return best;
}

void write(const Library& library, std::ostream& out) {
    check(library);
    Records r;
    r.int2(HEADER, {static_cast<std::int16_t>(stream_version)});
    r.stamps(BGNLIB, timestamps);
    r.string(LIBNAME, library.name);
    r.real8(UNITS, {user_unit, database_unit});
    for (const Structure& s : library.structures) {
        r.stamps(BGNSTR, timestamps);
        r.string(STRNAME, s.name);
        Sorted items = sorted(s);
        for (const Boundary& b : items.boundaries) {
            r.empty(BOUNDARY);
            r.int2(LAYER, {static_cast<std::int16_t>(b.layer)});
            r.int2(DATATYPE, {static_cast<std::int16_t>(b.datatype)});
            r.xy(b.points, true);
            r.empty(ENDEL);
        }
        for (const Text& t : items.texts) {
            r.empty(TEXT);
            r.int2(LAYER, {static_cast<std::int16_t>(t.layer)});
            r.int2(TEXTTYPE, {static_cast<std::int16_t>(t.texttype)});
            r.xy({t.at}, false);
            r.string(STRING, t.string);
            r.empty(ENDEL);
        }
        for (const Reference& ref : items.references) {
            r.empty(SREF);
            r.string(SNAME, ref.structure);
            if (ref.mirror_x || ref.angle != 0) {
                r.int2(STRANS, {static_cast<std::int16_t>(ref.mirror_x ? 0x8000 : 0)});
                if (ref.angle != 0) r.real8(ANGLE, {static_cast<double>(ref.angle)});
            }
            r.xy({ref.at}, false);
            r.empty(ENDEL);
        }
        r.empty(ENDSTR);
    }
    for (const Copied& c : library.copied) r.raw(c.records);
    r.empty(ENDLIB);
    out.write(r.bytes().data(), static_cast<std::streamsize>(r.bytes().size()));
    if (!out) fail("cannot write library '" + library.name + "'");
}

void write(const Library& library, const std::filesystem::path& path) {
    std::ostringstream buffer(std::ios::binary);
    write(library, buffer);  // before the file is opened, so that a bad library leaves no file
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    if (!file) fail("cannot open " + path.string() + " for writing");
    const std::string bytes = buffer.str();
    file.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    file.close();
    if (!file) fail("cannot write " + path.string());
}

void write_manifest(const Library& library, std::ostream& out) {
    check(library);
    std::vector<const Structure*> structures;
    for (const Structure& s : library.structures) structures.push_back(&s);
    std::sort(structures.begin(), structures.end(),
              [](const Structure* a, const Structure* b) { return a->name < b->name; });

    if (!library.copied.empty()) fail("library '" + library.name + "' holds copied structures, which no manifest lists");
    out << "library " << escaped(library.name) << '\n';
    out << "units 0.001 1e-09\n";
    for (const Structure* s : structures) {
        out << "structure " << escaped(s->name) << '\n';
        Sorted items = sorted(*s);
        for (const Boundary& b : items.boundaries) {
            out << "boundary " << b.layer << ' ' << b.datatype;
            for (const Point& p : b.points) out << ' ' << point_text(p);
            out << '\n';
        }
        for (const Text& t : items.texts)
            out << "text " << t.layer << ' ' << t.texttype << ' ' << escaped(t.string) << ' ' << point_text(t.at)
                << '\n';
        for (const Reference& r : items.references)
            out << "reference " << escaped(r.structure) << ' ' << point_text(r.at) << ' ' << (r.mirror_x ? 1 : 0)
                << ' ' << r.angle << '\n';
    }
    if (!out) fail("cannot write the manifest of library '" + library.name + "'");
}

}  // namespace weftpad::gds

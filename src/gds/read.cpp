#include "gds/read.hpp"

#include <algorithm>
#include <bitset>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <sstream>
#include <stdexcept>
#include <unordered_map>

#include <boost/polygon/polygon.hpp>

namespace weftpad::gds {

namespace {

namespace gtl = boost::polygon;

// record types, the high byte of a record's type word
constexpr std::uint8_t HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04, BGNSTR = 0x05,
                       STRNAME = 0x06, ENDSTR = 0x07, BOUNDARY = 0x08, PATH = 0x09, SREF = 0x0A, AREF = 0x0B,
                       TEXT = 0x0C, LAYER = 0x0D, DATATYPE = 0x0E, WIDTH = 0x0F, XY = 0x10, ENDEL = 0x11,
                       SNAME = 0x12, COLROW = 0x13, NODE = 0x15, TEXTTYPE = 0x16, PRESENTATION = 0x17,
                       STRING = 0x19, STRANS = 0x1A, MAG = 0x1B, ANGLE = 0x1C, REFLIBS = 0x1F, FONTS = 0x20,
                       PATHTYPE = 0x21, GENERATIONS = 0x22, ATTRTABLE = 0x23, ELFLAGS = 0x26, NODETYPE = 0x2A,
                       PROPATTR = 0x2B, PROPVALUE = 0x2C, BOX = 0x2D, BOXTYPE = 0x2E, PLEX = 0x2F,
                       BGNEXTN = 0x30, ENDEXTN = 0x31, STRCLASS = 0x34, FORMAT = 0x36, MASK = 0x37,
                       ENDMASKS = 0x38, LIBDIRSIZE = 0x39, SRFNAME = 0x3A, LIBSECUR = 0x3B;

// data types
constexpr int no_data = 0, bits = 1, int2 = 2, int4 = 3, real8 = 5, ascii = 6;

// A data type of -1 marks the obsolete and unreleased types, which belong nowhere. A size of -1 is variable.
struct Kind {
    const char* name;
    int datatype;
    int size;
};

constexpr Kind kinds[] = {
    {"HEADER", int2, 2},       {"BGNLIB", int2, 24},     {"LIBNAME", ascii, -1},    {"UNITS", real8, 16},
    {"ENDLIB", no_data, 0},    {"BGNSTR", int2, 24},     {"STRNAME", ascii, -1},    {"ENDSTR", no_data, 0},
    {"BOUNDARY", no_data, 0},  {"PATH", no_data, 0},     {"SREF", no_data, 0},      {"AREF", no_data, 0},
    {"TEXT", no_data, 0},      {"LAYER", int2, 2},       {"DATATYPE", int2, 2},     {"WIDTH", int4, 4},
    {"XY", int4, -1},          {"ENDEL", no_data, 0},    {"SNAME", ascii, -1},      {"COLROW", int2, 4},
    {"TEXTNODE", -1, -1},      {"NODE", no_data, 0},     {"TEXTTYPE", int2, 2},     {"PRESENTATION", bits, 2},
    {"SPACING", -1, -1},       {"STRING", ascii, -1},    {"STRANS", bits, 2},       {"MAG", real8, 8},
    {"ANGLE", real8, 8},       {"UINTEGER", -1, -1},     {"USTRING", -1, -1},       {"REFLIBS", ascii, -1},
    {"FONTS", ascii, -1},      {"PATHTYPE", int2, 2},    {"GENERATIONS", int2, 2},  {"ATTRTABLE", ascii, -1},
    {"STYPTABLE", -1, -1},     {"STRTYPE", -1, -1},      {"ELFLAGS", bits, 2},      {"ELKEY", -1, -1},
    {"LINKTYPE", -1, -1},      {"LINKKEYS", -1, -1},     {"NODETYPE", int2, 2},     {"PROPATTR", int2, 2},
    {"PROPVALUE", ascii, -1},  {"BOX", no_data, 0},      {"BOXTYPE", int2, 2},      {"PLEX", int4, 4},
    {"BGNEXTN", int4, 4},      {"ENDEXTN", int4, 4},     {"TAPENUM", -1, -1},       {"TAPECODE", -1, -1},
    {"STRCLASS", bits, 2},     {"RESERVED", -1, -1},     {"FORMAT", int2, 2},       {"MASK", ascii, -1},
    {"ENDMASKS", no_data, 0},  {"LIBDIRSIZE", int2, 2},  {"SRFNAME", ascii, -1},    {"LIBSECUR", int2, -1},
};
constexpr std::size_t kind_count = sizeof(kinds) / sizeof(kinds[0]);
static_assert(kind_count == 0x3C, "one entry for each record type up to LIBSECUR");

constexpr std::uint16_t strans_mirror = 0x8000;
constexpr std::uint16_t strans_absolute_angle = 0x0002;

std::string name_of(std::uint8_t type) { return kinds[type].name; }

struct Record {
    std::size_t offset = 0;
    std::uint8_t type = 0;
    const unsigned char* data = nullptr;
    std::size_t size = 0;

    std::uint16_t unsigned16(std::size_t i = 0) const {
        return static_cast<std::uint16_t>((data[i] << 8) | data[i + 1]);
    }
    std::int16_t signed16(std::size_t i = 0) const { return static_cast<std::int16_t>(unsigned16(i)); }
    std::int32_t signed32(std::size_t i = 0) const {
        return static_cast<std::int32_t>((std::uint32_t{data[i]} << 24) | (std::uint32_t{data[i + 1]} << 16) |
                                         (std::uint32_t{data[i + 2]} << 8) | std::uint32_t{data[i + 3]});
    }
    double real(std::size_t i = 0) const {
        std::uint64_t value = 0;
        for (std::size_t k = 0; k < 8; ++k) value = (value << 8) | data[i + k];
        return decode_real(value);
    }
    std::string text() const {
        std::size_t n = size;
        while (n > 0 && data[n - 1] == 0) --n;
        return std::string(reinterpret_cast<const char*>(data), n);
    }
    std::size_t end() const { return offset + 4 + size; }
};

// what an element's records give
struct Element {
    std::uint8_t kind = 0;
    std::size_t offset = 0;
    int layer = 0;
    int datatype = 0;  // DATATYPE, TEXTTYPE, BOXTYPE or NODETYPE
    int pathtype = 0;
    std::size_t pathtype_offset = 0;
    Coord width = 0;
    Coord begin_extension = 0;
    Coord end_extension = 0;
    std::string structure;
    std::size_t structure_offset = 0;
    bool transformed = false;  // STRANS given
    std::uint16_t strans = 0;
    std::size_t strans_offset = 0;
    double magnification = 1.0;
    std::size_t magnification_offset = 0;
    double angle = 0.0;
    std::size_t angle_offset = 0;
    int columns = 1;
    int rows = 1;
    std::size_t colrow_offset = 0;
    std::vector<Point> xy;
    std::size_t xy_offset = 0;
    std::string string;
};

// the records of each element in the order that the format gives them, and those it needs
struct Body {
    std::vector<std::uint8_t> order;
    std::vector<std::uint8_t> needed;
};

const Body& body_of(std::uint8_t kind) {
    static const Body boundary{{ELFLAGS, PLEX, LAYER, DATATYPE, XY}, {LAYER, DATATYPE, XY}};
    static const Body path{{ELFLAGS, PLEX, LAYER, DATATYPE, PATHTYPE, WIDTH, BGNEXTN, ENDEXTN, XY},
                           {LAYER, DATATYPE, XY}};
    static const Body sref{{ELFLAGS, PLEX, SNAME, STRANS, MAG, ANGLE, XY}, {SNAME, XY}};
    static const Body aref{{ELFLAGS, PLEX, SNAME, STRANS, MAG, ANGLE, COLROW, XY}, {SNAME, COLROW, XY}};
    static const Body text{{ELFLAGS, PLEX, LAYER, TEXTTYPE, PRESENTATION, PATHTYPE, WIDTH, STRANS, MAG, ANGLE, XY,
                            STRING},
                           {LAYER, TEXTTYPE, XY, STRING}};
    static const Body node{{ELFLAGS, PLEX, LAYER, NODETYPE, XY}, {LAYER, NODETYPE, XY}};
    static const Body box{{ELFLAGS, PLEX, LAYER, BOXTYPE, XY}, {LAYER, BOXTYPE, XY}};
    switch (kind) {
    case BOUNDARY: return boundary;
    case PATH: return path;
    case SREF: return sref;
    case AREF: return aref;
    case TEXT: return text;
    case NODE: return node;
    default: return box;
    }
}

// the records that may stand between BGNLIB and UNITS, in order
const std::vector<std::uint8_t> library_header{LIBDIRSIZE, SRFNAME, LIBSECUR, LIBNAME, REFLIBS,  FONTS,
                                               ATTRTABLE,  GENERATIONS, FORMAT, MASK,  ENDMASKS, UNITS};

std::string point_text(const Point& p) { return std::to_string(p.x) + "," + std::to_string(p.y); }

// d * i / n, rounded to the nearest unit
Coord scaled(Coord d, int i, int n) {
    const Coord q = d * i;
    return q >= 0 ? (2 * q + n) / (2 * n) : -((-2 * q + n) / (2 * n));
}

class Parser {
public:
    Parser(const std::string& bytes, std::string source) : bytes_(bytes), source_(std::move(source)) {}

    ReadLibrary library() {
        if (bytes_.empty()) fail(0, "the file is empty, it does not start with HEADER");
        Record r = next();
        if (r.type != HEADER) fail(r.offset, "the file does not start with HEADER but with " + name_of(r.type));
        stage_ = "after HEADER";
        r = next();
        if (r.type != BGNLIB) misplaced(r, "after HEADER, where BGNLIB belongs");
        header();
        for (;;) {
            stage_ = "without ENDLIB";
            r = next();
            if (r.type == ENDLIB) break;
            if (r.type != BGNSTR) misplaced(r, "between structures");
            structure(r);
        }
        for (std::size_t i = at_; i < bytes_.size(); ++i)
            if (bytes_[i] != '\0') fail(i, "bytes after ENDLIB that are not zero padding");
        for (const auto& [name, offset] : wanted_)
            if (!index_.count(name)) fail(offset, "reference to structure '" + name + "', which the file does not define");
        return std::move(library_);
    }

private:
    const std::string& bytes_;
    std::string source_;
    std::size_t at_ = 0;
    ReadLibrary library_;
    std::unordered_map<std::string, std::size_t> index_;
    std::vector<std::pair<std::string, std::size_t>> wanted_;  // referenced names, with the SNAME's offset

    // where the parser is, for the message when the data ends
    const char* stage_ = "after its first record";
    const std::string* structure_ = nullptr;
    int element_ = -1;

    [[noreturn]] void fail(std::size_t offset, const std::string& what) const {
        throw std::runtime_error("gds: " + source_ + ": byte " + std::to_string(offset) + ": " + what);
    }

    [[noreturn]] void misplaced(const Record& r, const std::string& where) const {
        fail(r.offset, name_of(r.type) + " does not belong " + where);
    }

    [[noreturn]] void ended() const {
        if (element_ >= 0)
            fail(at_, "the file ends inside a " + name_of(static_cast<std::uint8_t>(element_)) +
                          " element of structure '" + *structure_ + "'");
        if (structure_) fail(at_, "the file ends inside structure '" + *structure_ + "', which has no ENDSTR");
        fail(at_, std::string("the file ends ") + stage_);
    }

    Record next() {
        if (at_ >= bytes_.size()) ended();
        if (at_ + 4 > bytes_.size())
            fail(at_, "truncated record: " + std::to_string(bytes_.size() - at_) + " bytes left, a record needs 4");
        Record r;
        r.offset = at_;
        const auto* head = reinterpret_cast<const unsigned char*>(bytes_.data() + at_);
        const std::size_t length = (std::size_t{head[0]} << 8) | head[1];
        if (length < 4 || length % 2 != 0) fail(at_, "record length " + std::to_string(length) + " is odd or under 4");
        if (at_ + length > bytes_.size())
            fail(at_, "truncated record: length " + std::to_string(length) + " but " +
                          std::to_string(bytes_.size() - at_) + " bytes left");
        r.type = head[2];
        const int datatype = head[3];
        r.data = head + 4;
        r.size = length - 4;
        if (r.type >= kind_count) fail(at_, "unknown record type 0x" + hex(r.type));
        const Kind& kind = kinds[r.type];
        if (kind.datatype >= 0) {
            if (datatype != kind.datatype)
                fail(at_, std::string(kind.name) + " has data type " + std::to_string(datatype) + ", not " +
                              std::to_string(kind.datatype));
            check_size(r, kind);
        }
        at_ += length;
        return r;
    }

    static std::string hex(unsigned value) {
        static const char* digits = "0123456789ABCDEF";
        return {digits[(value >> 4) & 0xF], digits[value & 0xF]};
    }

    void check_size(const Record& r, const Kind& kind) const {
        std::size_t unit = 1;
        if (kind.datatype == bits || kind.datatype == int2) unit = 2;
        if (kind.datatype == int4) unit = 4;
        if (kind.datatype == real8) unit = 8;
        if (r.type == XY) unit = 8;
        const bool wrong = kind.size >= 0 ? r.size != static_cast<std::size_t>(kind.size)
                                          : (r.size % unit != 0 || (r.type == XY && r.size == 0));
        if (wrong)
            fail(r.offset, std::string(kind.name) + " holds " + std::to_string(r.size) + " bytes of data, " +
                               (kind.size >= 0 ? "not " + std::to_string(kind.size)
                                               : "not a non-zero multiple of " + std::to_string(unit)));
    }

    void header() {
        std::size_t position = 0;
        bool named = false;
        stage_ = "before UNITS";
        for (;;) {
            Record r = next();
            auto found = std::find(library_header.begin() + static_cast<std::ptrdiff_t>(position), library_header.end(),
                                   r.type);
            if (found == library_header.end()) misplaced(r, "in the library header, between BGNLIB and UNITS");
            position = static_cast<std::size_t>(found - library_header.begin());
            if (r.type != MASK) ++position;  // masks repeat
            if (r.type == LIBNAME) {
                library_.name = r.text();
                named = true;
            }
            if (r.type == UNITS) {
                if (!named) fail(r.offset, "UNITS before LIBNAME, the library has no name");
                const double metres = r.real(8);
                if (!(std::fabs(metres / 1e-9 - 1.0) < 1e-9)) {
                    std::ostringstream text;
                    text << "database unit " << metres << " m, not 1e-09 m (1 nm)";
                    fail(r.offset, text.str());
                }
                return;
            }
        }
    }

    void structure(const Record& begin) {
        ReadStructure s;
        stage_ = "after BGNSTR";
        Record r = next();
        if (r.type != STRNAME) misplaced(r, "after BGNSTR, where STRNAME belongs");
        s.name = r.text();
        if (s.name.empty()) fail(r.offset, "empty structure name");
        if (index_.count(s.name)) fail(r.offset, "structure '" + s.name + "' is defined twice");
        structure_ = &s.name;
        r = next();
        if (r.type == STRCLASS) r = next();
        while (r.type != ENDSTR) {
            switch (r.type) {
            case BOUNDARY:
            case PATH:
            case SREF:
            case AREF:
            case TEXT:
            case NODE:
            case BOX: element(r, s); break;
            case BGNSTR:
            case ENDLIB: fail(r.offset, "structure '" + s.name + "' has no ENDSTR before " + name_of(r.type));
            default: misplaced(r, "in structure '" + s.name + "'");
            }
            r = next();
        }
        structure_ = nullptr;
        s.records = bytes_.substr(begin.offset, r.end() - begin.offset);
        index_.emplace(s.name, library_.structures.size());
        library_.structures.push_back(std::move(s));
    }

    void element(const Record& start, ReadStructure& s) {
        Element e;
        e.kind = start.type;
        e.offset = start.offset;
        const Body& body = body_of(e.kind);
        element_ = e.kind;
        std::bitset<kind_count> seen;
        std::size_t position = 0;
        bool properties = false;
        Record r = next();
        for (; r.type != ENDEL; r = next()) {
            if (r.type == PROPATTR) {
                Record value = next();
                if (value.type != PROPVALUE) misplaced(value, "after PROPATTR, where PROPVALUE belongs");
                properties = true;
                continue;
            }
            auto found = body.order.end();
            if (!properties)
                found = std::find(body.order.begin() + static_cast<std::ptrdiff_t>(position), body.order.end(), r.type);
            if (found == body.order.end()) {
                const bool known = std::find(body.order.begin(), body.order.end(), r.type) != body.order.end();
                misplaced(r, "in a " + name_of(e.kind) + " element" + (known ? " here, out of order or repeated" : ""));
            }
            position = static_cast<std::size_t>(found - body.order.begin()) + 1;
            seen.set(r.type);
            take(r, e);
        }
        for (std::uint8_t needed : body.needed)
            if (!seen.test(needed)) fail(r.offset, name_of(e.kind) + " element without " + name_of(needed));
        element_ = -1;
        finish(e, s);
    }

    void take(const Record& r, Element& e) {
        switch (r.type) {
        case LAYER: e.layer = r.unsigned16(); break;
        case DATATYPE:
        case TEXTTYPE:
        case BOXTYPE:
        case NODETYPE: e.datatype = r.unsigned16(); break;
        case PATHTYPE:
            e.pathtype = r.signed16();
            e.pathtype_offset = r.offset;
            break;
        case WIDTH: e.width = r.signed32(); break;
        case BGNEXTN: e.begin_extension = r.signed32(); break;
        case ENDEXTN: e.end_extension = r.signed32(); break;
        case SNAME:
            e.structure = r.text();
            e.structure_offset = r.offset;
            if (e.structure.empty()) fail(r.offset, "empty structure name in SNAME");
            break;
        case STRANS:
            e.transformed = true;
            e.strans = r.unsigned16();
            e.strans_offset = r.offset;
            break;
        case MAG:
        case ANGLE:
            if (!e.transformed) fail(r.offset, name_of(r.type) + " without STRANS before it");
            (r.type == MAG ? e.magnification : e.angle) = r.real();
            (r.type == MAG ? e.magnification_offset : e.angle_offset) = r.offset;
            break;
        case COLROW:
            e.columns = r.signed16(0);
            e.rows = r.signed16(2);
            e.colrow_offset = r.offset;
            break;
        case XY:
            e.xy.reserve(r.size / 8);
            for (std::size_t i = 0; i < r.size; i += 8) e.xy.push_back({r.signed32(i), r.signed32(i + 4)});
            e.xy_offset = r.offset;
            break;
        case STRING: e.string = r.text(); break;
        default: break;  // ELFLAGS, PLEX, PRESENTATION
        }
    }

    void points(const Element& e, std::size_t least, std::size_t most) const {
        const std::size_t n = e.xy.size();
        if (n < least || n > most)
            fail(e.xy_offset, "XY of a " + name_of(e.kind) + " holds " + std::to_string(n) + " points, not " +
                                  (least == most ? std::to_string(least)
                                                 : std::to_string(least) + " to " + std::to_string(most)));
    }

    void finish(Element& e, ReadStructure& s) {
        constexpr std::size_t many = 8191;  // the most that one XY record can hold
        switch (e.kind) {
        case BOUNDARY: {
            points(e, 4, many);
            std::vector<Point> ring = std::move(e.xy);
            if (ring.front().x == ring.back().x && ring.front().y == ring.back().y) ring.pop_back();
            s.boundaries.push_back({e.layer, e.datatype, std::move(ring)});
            break;
        }
        case BOX: {
            points(e, 5, 5);
            Coord x0 = e.xy[0].x, x1 = x0, y0 = e.xy[0].y, y1 = y0;
            for (const Point& p : e.xy) {
                x0 = std::min(x0, p.x);
                x1 = std::max(x1, p.x);
                y0 = std::min(y0, p.y);
                y1 = std::max(y1, p.y);
            }
            s.boundaries.push_back({e.layer, e.datatype, {{x0, y0}, {x1, y0}, {x1, y1}, {x0, y1}}});
            break;
        }
        case PATH:
            points(e, 2, many);
            for (Boundary& b : outline(e)) s.boundaries.push_back(std::move(b));
            break;
        case TEXT:
            points(e, 1, 1);
            s.texts.push_back({e.layer, e.datatype, e.string, e.xy[0]});
            break;
        case SREF:
        case AREF: references(e, s); break;
        default: points(e, 1, 50); break;  // NODE
        }
    }

    void references(const Element& e, ReadStructure& s) {
        if (std::fabs(e.magnification - 1.0) > 1e-9) {
            std::ostringstream text;
            text << "reference to '" << e.structure << "' with MAG " << e.magnification << ", only 1 is read";
            fail(e.magnification_offset, text.str());
        }
        const double quarters = e.angle / 90.0;
        const double whole = std::round(quarters);
        if (std::fabs(quarters - whole) > 1e-9 || std::fabs(whole) > 1e6) {
            std::ostringstream text;
            text << "reference to '" << e.structure << "' at ANGLE " << e.angle << ", not a multiple of 90";
            fail(e.angle_offset, text.str());
        }
        if (e.strans & strans_absolute_angle)
            fail(e.strans_offset, "reference to '" + e.structure + "' with an absolute angle, which is not read");
        const int angle = static_cast<int>(((static_cast<long long>(whole) % 4) + 4) % 4) * 90;
        const bool mirror = (e.strans & strans_mirror) != 0;
        wanted_.emplace_back(e.structure, e.structure_offset);

        if (e.kind == SREF) {
            points(e, 1, 1);
            s.references.push_back({e.structure, e.xy[0], mirror, angle});
            return;
        }
        points(e, 3, 3);
        if (e.columns < 1 || e.rows < 1)
            fail(e.colrow_offset, "COLROW of " + std::to_string(e.columns) + " columns and " + std::to_string(e.rows) +
                                      " rows, both must be 1 at least");
        const Point origin = e.xy[0];
        const Point column_end{e.xy[1].x - origin.x, e.xy[1].y - origin.y};
        const Point row_end{e.xy[2].x - origin.x, e.xy[2].y - origin.y};
        for (int row = 0; row < e.rows; ++row)
            for (int column = 0; column < e.columns; ++column) {
                Point at{origin.x + scaled(column_end.x, column, e.columns) + scaled(row_end.x, row, e.rows),
                         origin.y + scaled(column_end.y, column, e.columns) + scaled(row_end.y, row, e.rows)};
                s.references.push_back({e.structure, at, mirror, angle});
            }
    }

    // The union of one rectangle for each segment. At a bend a segment reaches over the square of the path's
    // width around the point, so that bends are square. As in KLayout, an odd width gains one unit, half a unit
    // on either side, while the ends of PATHTYPE 2 reach half the width rounded down.
    std::vector<Boundary> outline(const Element& e) const {
        if (e.pathtype != 0 && e.pathtype != 2 && e.pathtype != 4)
            fail(e.pathtype_offset, "PATHTYPE " + std::to_string(e.pathtype) + ", only 0, 2 and 4 are read");
        std::vector<Point> line;
        for (const Point& p : e.xy)
            if (line.empty() || line.back().x != p.x || line.back().y != p.y) line.push_back(p);
        for (std::size_t i = 0; i + 1 < line.size(); ++i)
            if (line[i].x != line[i + 1].x && line[i].y != line[i + 1].y)
                fail(e.xy_offset, "PATH segment from " + point_text(line[i]) + " to " + point_text(line[i + 1]) +
                                      " is neither horizontal nor vertical");
        const Coord width = std::llabs(e.width);
        if (width == 0 || line.size() < 2) return {};  // no area
        const Coord side = (width + 1) / 2;

        // how far a segment reaches past point i
        auto reach = [&](std::size_t i) -> Coord {
            if (i != 0 && i + 1 != line.size()) return side;
            if (e.pathtype == 2) return width / 2;
            if (e.pathtype == 0) return 0;
            return i == 0 ? e.begin_extension : e.end_extension;
        };

        gtl::polygon_90_set_data<long long> area;
        for (std::size_t i = 0; i + 1 < line.size(); ++i) {
            const Point& a = line[i];
            const Point& b = line[i + 1];
            const bool a_low = a.x + a.y < b.x + b.y;
            const std::size_t low_end = a_low ? i : i + 1;
            const std::size_t high_end = a_low ? i + 1 : i;
            Coord x0, x1, y0, y1;
            if (a.y == b.y) {
                x0 = std::min(a.x, b.x) - reach(low_end);
                x1 = std::max(a.x, b.x) + reach(high_end);
                y0 = a.y - side;
                y1 = a.y + side;
            } else {
                y0 = std::min(a.y, b.y) - reach(low_end);
                y1 = std::max(a.y, b.y) + reach(high_end);
                x0 = a.x - side;
                x1 = a.x + side;
            }
            if (x0 < x1 && y0 < y1) area.insert(gtl::rectangle_data<long long>(x0, y0, x1, y1));
        }
        std::vector<gtl::polygon_data<long long>> pieces;
        area.get(pieces);
        std::vector<Boundary> out;
        for (const auto& piece : pieces) {
            Boundary b{e.layer, e.datatype, {}};
            for (const auto& p : piece) b.points.push_back({gtl::x(p), gtl::y(p)});
            out.push_back(std::move(b));
        }
        return out;
    }
};

}  // namespace

const ReadStructure* ReadLibrary::find(const std::string& name) const {
    for (const ReadStructure& s : structures)
        if (s.name == name) return &s;
    return nullptr;
}

ReadLibrary read(const std::filesystem::path& path) {
    std::error_code error;
    if (!std::filesystem::exists(path, error)) throw std::runtime_error("gds: " + path.string() + ": no such file");
    if (std::filesystem::is_directory(path, error))
        throw std::runtime_error("gds: " + path.string() + ": a folder, not a file");
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("gds: " + path.string() + ": cannot open the file");
    const auto size = std::filesystem::file_size(path, error);
    std::string bytes;
    if (!error) {
        bytes.resize(static_cast<std::size_t>(size));
        in.read(bytes.data(), static_cast<std::streamsize>(size));
        if (in.gcount() != static_cast<std::streamsize>(size))
            throw std::runtime_error("gds: " + path.string() + ": cannot read the file");
    } else {
        bytes.assign(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
    }
    if (in.bad()) throw std::runtime_error("gds: " + path.string() + ": cannot read the file");
    return Parser(bytes, path.string()).library();
}

ReadLibrary read(std::istream& in, const std::string& source_name) {
    std::ostringstream buffer(std::ios::binary);
    if (in.peek() != std::char_traits<char>::eof()) buffer << in.rdbuf();
    if (in.bad()) throw std::runtime_error("gds: " + source_name + ": cannot read the stream");
    const std::string bytes = buffer.str();
    return Parser(bytes, source_name).library();
}

}  // namespace weftpad::gds

#pragma once

#include <cstddef>
#include <cstdint>
#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

#include "geometry/layout.hpp"

namespace weftpad::gds {

struct Boundary {
    int layer = 0;
    int datatype = 0;
    std::vector<Point> points;  // open ring, closed by the writer
};

struct Text {
    int layer = 0;
    int texttype = 0;
    std::string string;
    Point at;
};

struct Reference {
    std::string structure;
    Point at;
    bool mirror_x = false;  // about the x axis, before rotation
    int angle = 0;          // 0, 90, 180 or 270
};

struct Structure {
    std::string name;
    std::vector<Boundary> boundaries;
    std::vector<Text> texts;
    std::vector<Reference> references;
};

// a structure taken unchanged from another file, its records from BGNSTR to ENDSTR as read
struct Copied {
    std::string name;
    std::string records;
};

struct Library {
    std::string name;
    std::vector<Structure> structures;
    std::vector<Copied> copied;  // written after the library's own structures, in this order
};

// Counted after normalised_ring. The XY record repeats the first point, so it holds one pair more. Records
// over 32767 bytes (more than 4095 points) are legal, but KLayout warns about them when it reads the file.
constexpr std::size_t max_boundary_points = 8190;

// The 8-byte GDS real (excess-64, base 16, 56-bit mantissa) as a big-endian integer. Every double within
// the format's range is encoded exactly.
std::uint64_t encode_real(double value);
double decode_real(std::uint64_t bits);

// Repeated points go, and with them a closing repeat of the first point, as in KLayout. The ring then runs
// counter-clockwise from its lowest, then leftmost, point. A ring of zero area, or one that visits that point
// twice, takes whichever reading is smallest by y, then x.
std::vector<Point> normalised_ring(const std::vector<Point>& ring);

// Timestamps are fixed and elements sorted, so that equal libraries give equal bytes.
void write(const Library& library, std::ostream& out);
void write(const Library& library, const std::filesystem::path& path);

// listing for tests/readback/gds_readback.py
//   library NAME
//   units 0.001 1e-09                      user unit, and database unit in metres
//   structure NAME                         owns the items up to the next structure line
//   boundary L D x0,y0 x1,y1 ...           normalised ring, not closed
//   text L T STRING x,y
//   reference NAME x,y MIRROR ANGLE        MIRROR 0 or 1, ANGLE 0, 90, 180 or 270
// Structures come in name order, their items in the order that write gives them. Names and strings write
// every byte outside '!'..'~', and '%' itself, as %XX in upper-case hexadecimal.
void write_manifest(const Library& library, std::ostream& out);

}  // namespace weftpad::gds

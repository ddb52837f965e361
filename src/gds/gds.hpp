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
    std::vector<Point> points;  // open ring; the writer closes it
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

struct Library {
    std::string name;
    std::vector<Structure> structures;
};

// the most points that one BOUNDARY may have, counted as normalised_ring gives them (its XY record repeats
// the first one, 8191 pairs in all); a longer one makes write and write_manifest throw std::runtime_error.
// Records of more than 32767 bytes (boundaries of more than 4095 points) are legal, but KLayout warns of them
// as it reads them
constexpr std::size_t max_boundary_points = 8190;

// an 8-byte GDS real (excess-64, base 16, 56-bit mantissa) as a big-endian integer: the exact value of the
// double (every double in range fits), 0 as all zero; throws std::runtime_error for NaN, infinity or a
// magnitude outside the format's range
std::uint64_t encode_real(double value);
double decode_real(std::uint64_t bits);

// a ring in the form that the writer and the manifest use: a point equal to the one before it dropped
// (and so a closing repeat of the first point; KLayout drops those too, and they are no geometry),
// counter-clockwise (a ring of zero area: the direction that reads smaller), starting at its lowest point
// (smallest y, then smallest x; of several such starts, the one whose sequence reads smallest by y, then x);
// throws std::runtime_error for a coordinate outside the 32-bit range of GDS
std::vector<Point> normalised_ring(const std::vector<Point>& ring);

// 1 nm database unit, 1e-3 user unit; fixed timestamps and sorted records, so that equal input gives equal bytes
void write(const Library& library, std::ostream& out);
void write(const Library& library, const std::filesystem::path& path);

// a plain listing of every boundary and text, one a line, sorted, for the read-back test
// (tests/readback/gds_readback.py):
//   library NAME
//   units 0.001 1e-09                      user unit, database unit in metres
//   structure NAME                         the items below it, up to the next structure line, are its
//   boundary L D x0,y0 x1,y1 ...           ring as normalised_ring gives it, not closed
//   text L T STRING x,y
//   reference NAME x,y MIRROR ANGLE        MIRROR 0 or 1, ANGLE 0, 90, 180 or 270
// structures by name, each with its boundaries, texts and references in the order that write gives them;
// names and strings escape every byte outside '!'..'~', and '%', as %XX (hexadecimal, upper case)
void write_manifest(const Library& library, std::ostream& out);

}  // namespace weftpad::gds

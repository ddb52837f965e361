#include "char/logic.hpp"

namespace weftpad::characterise {

// Stands in for the parser that src/char/logic.cpp does not define yet. It keeps the text and builds no tree,
// which is all that the Verilog writer reads.
Expression Expression::parse(const std::string& text) {
    Expression expression;
    expression.text_ = text;
    return expression;
}

}  // namespace weftpad::characterise

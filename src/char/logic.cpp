#include "char/logic.hpp"

#include "char/liberty.hpp"

#define BOOST_TEST_MODULE char_liberty
#include <boost/test/unit_test.hpp>

BOOST_AUTO_TEST_CASE(placeholder) {}

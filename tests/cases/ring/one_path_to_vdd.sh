#!/bin/sh
# stands in for weftpad and reports one path to vdd whatever it is given
echo "path 1 from VDD_ADD to vdd"
echo "  bridge Metal3 0.000 18.000 4.000 22.000 in the top"
echo "paths = 1"

#!/bin/sh
# weftpad ring with the arguments given after the binary; prints the report and fails unless it finds no path
set -u
weftpad=$1
shift
report=$("$weftpad" ring "$@") || exit 2
echo "$report"
[ "$(echo "$report" | tail -n 1)" = "paths = 0" ]

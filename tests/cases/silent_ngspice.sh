#!/bin/sh
if [ "$1" = "-v" ]; then
    echo "** ngspice-45 : stand-in that writes no results"
    exit 0
fi
echo "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"
exit 0

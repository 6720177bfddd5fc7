#!/bin/sh
if [ "$1" = "-v" ]; then
    echo "** ngspice-45 : stand-in that fails every run"
    exit 0
fi
echo "Error: stand-in ngspice refuses to run $2"
exit 1

#!/bin/sh
# Stands in for ngspice: a log with no error line, then exit status 3
echo "Circuit: kolm run_deck test, divider from vdd"
exit 3

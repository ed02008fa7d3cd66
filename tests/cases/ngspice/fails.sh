#!/bin/sh
# A stand-in for ngspice that exits with an error status and no error line
echo "Circuit: stand-in"
exit 3

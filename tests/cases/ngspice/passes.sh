#!/bin/sh
# A stand-in for ngspice that prints two trial lines and exits cleanly
echo "trial 0 qend = 1.2"
echo "trial 1 qend = 0"

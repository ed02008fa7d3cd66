#!/bin/sh
# A stand-in for ngspice whose second trial line is garbled, as a line cut by another stream would be
echo "trial 0 qend = 1.2"
echo "trial 0 qheld = 0trial 1 qend = 1.2"

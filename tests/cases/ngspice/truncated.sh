#!/bin/sh
# A stand-in for ngspice whose output stops after the first value of the first trial
echo "trial 0 qend = 1.2"

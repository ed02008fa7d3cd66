#!/bin/sh
# A stand-in for ngspice that prints nothing and does not finish
sleep 60

#!/bin/sh
# A stand-in for ngspice that reports an error and then keeps running, as a deck whose netlist
# does not parse would if nothing stopped it
echo "Circuit: stand-in"
echo "Error: unknown subckt: x1.x3 x1.n x1.m vdd" >&2
sleep 60

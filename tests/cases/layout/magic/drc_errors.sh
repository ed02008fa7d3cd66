#!/bin/sh
# A stand-in for Magic that finds DRC errors in any cell script, as a broken rebuild would
echo "Magic stand-in"
echo "DRC count: 3"
echo "DRC errors: stand-in error"

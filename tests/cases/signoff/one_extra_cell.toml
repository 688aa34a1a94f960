[library]
cells = ["INV_X1", "NOCELL_X1", "XOR2_X1"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}/{cell}.cdl"

# DFFR_X1 as extracted, with Q tied to VSS through 1 ohm, so that Q never rises and a pulse changes nothing
cell = "DFFR_X1"
add = ["Rtied_low Q VSS 1"]

# Output layouts that the characteriser must refuse before any run. Each is made in an empty folder, where every
# name in files is a file holding an earlier Liberty and every name in folders is a folder. The characteriser then
# runs INV_X1 at both CI corners with -o out and --runs runs, and its refusal must name the path in refused.

[[layout]]
name = "slow target is a folder"
files = ["lib/baud_slice_typ_1p20V_27C.lib"]
folders = ["lib/baud_slice_slow_1p08V_125C.lib"]
out = "lib"
runs = "runs"
refused = "lib/baud_slice_slow_1p08V_125C.lib"

[[layout]]
name = "output is a file"
files = ["lib/baud_slice_typ_1p20V_27C.lib"]
folders = []
out = "lib/baud_slice_typ_1p20V_27C.lib"
runs = "runs"
refused = "lib/baud_slice_typ_1p20V_27C.lib"

[[layout]]
name = "output under a file"
files = ["lib/baud_slice_typ_1p20V_27C.lib"]
folders = []
out = "lib/baud_slice_typ_1p20V_27C.lib/more"
runs = "runs"
refused = "lib/baud_slice_typ_1p20V_27C.lib"

[[layout]]
name = "runs is a file"
files = ["lib/baud_slice_typ_1p20V_27C.lib", "runs"]
folders = []
out = "lib"
runs = "runs"
refused = "runs"

[[layout]]
name = "runs under a file"
files = ["lib/baud_slice_typ_1p20V_27C.lib", "runs"]
folders = []
out = "lib"
runs = "runs/more"
refused = "runs"

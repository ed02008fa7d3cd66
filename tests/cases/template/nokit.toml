# Row template naming a made-up kit

[kit]
name = "nokit"
library = "sg13g2_stdcell"
cells = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1"]

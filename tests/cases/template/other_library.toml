# Row template read from a library other than sg13g2_stdcell

[kit]
name = "ihp-sg13g2"
library = "sg13g2_io"
cells = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1"]

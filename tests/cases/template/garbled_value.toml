# Row template with a value that is not TOML

[kit]
name = "ihp-sg13g2"
library = sg13g2_stdcell

include = "signoff/sdm.toml"

include = "tests/cases/limits/circular.toml"

# Sign-off results

`table.md` and `values.csv` are generated: `make results` runs `signoff run
signoff/fleqo.toml` and copies them from `build/signoff/fleqo/spec/`, and `commit` holds
the commit that the run was made on. Do not edit them by hand.

# Row bench second methods beside the sign-off: the word-line load and the driver's
# current for the hand estimate of the driver's stage, and the row bench with two
# word lines deliberately coupled, which `make row-methods` runs on the extracted cells.
include = "signoff/sram16x16.toml"
name = "row_methods"

[[bench]]
name = "wordline_load"
deck = "tests/cases/wordline_load.sp"

[[bench]]
name = "wordline_driver"
deck = "tests/cases/wordline_driver.sp"

[[bench]]
name = "row_coupled"
deck = "tests/cases/row_coupled.sp"
post = "python3 benches/row_post.py"

[[bench]]
name = "row_timing"
deck = "tests/cases/row_timing.sp"

[[bench]]
name = "row_stages"
deck = "tests/cases/row_stages.sp"

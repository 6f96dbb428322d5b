include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "trimmed"
deck = "benches/trimmed.sp"

[[spec]]
name = "model"
figure = "model.err_pct"
max = 2
unit = "%"
about = "model against the transistors"

[[spec]]
name = "direction"
figure = "model.code_direction"
min = 1
about = "1 where code 31 gives more current than code 0"

[[spec]]
name = "area"
figure = "cobble_core.area_um2"
max = 12000
unit = "um2"
about = "core area"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 10
unit = "us"
about = "start-up time"

[[spec]]
name = "window"
figure = "margins.stack_min_mv"
min = -10
max = 30
unit = "mV"
about = "a row with both bounds"

# Rows of a vco and loop run for the missed-row tests
include = "tests/cases/tables/limits.toml"

[[spec]]
name = "lock_corners"
figure = "loop.lock_error_ps"
max = 50
unit = "ps"
about = "largest phase error over the last ten reference cycles at 312.5 MHz (transistors)"

[[spec]]
name = "lock_corners_low"
figure = "loop.lock_error_ps"
max = 50
unit = "ps"
at = {fref_mhz = 250.0}
about = "largest phase error over the last ten reference cycles at 250 MHz (transistors)"

include = "tables/limits.toml"

[[spec]]
name = "inwin_window"
figure = "window.inwin_ps"
max = 50
unit = "ps"
about = "detector window (transistors, window bench)"

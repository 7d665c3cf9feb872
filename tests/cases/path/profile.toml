# Stress profile of the path study. The side inputs take 0 or 1 from set_case_analysis, and the
# path input toggles, so the default 0.5 reaches every path net through the logic.
supply_V = 1.2
times_s = [0.0, 3.15576e7, 9.46728e7, 3.15576e8]
seed = 4244
samples = 100
default = 0.5

[nets]

# Stress profile of the calculator's test design. e is held by set_case_analysis, so its 0.3
# here must give way to 1.
supply_V = 1.2
times_s = [0.0, 3.15576e7, 9.46728e7, 3.15576e8]
seed = 4242
samples = 100
default = 0.5

[nets]
a = 0.9
b = 0.2
e = 0.3
s = 0.5

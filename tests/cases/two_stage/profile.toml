# Stress profile of the two-stage test design. b and c are held by set_case_analysis, so their
# entries here must give way to 1 and 0.
supply_V = 1.2
times_s = [0.0, 3.15576e7, 9.46728e7, 3.15576e8]
seed = 4243
samples = 100
default = 0.5

[nets]
a = 0.9
b = 0.2
c = 0.7
d = 0.3
s = 0.6

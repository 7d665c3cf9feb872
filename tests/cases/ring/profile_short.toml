# The ring's profile cut to its first and last stress time, for a quick run of aldrift ring
supply_V = 1.2
times_s = [0.0, 3.15576e8]
seed = 4242
samples = 100
default = 0.5

[nets]

# Every ring net toggles, so its probability is 0.5
supply_V = 1.2
times_s = [0.0, 3.15576e7, 9.46728e7, 3.15576e8]
seed = 4242
samples = 100
default = 0.5

[nets]

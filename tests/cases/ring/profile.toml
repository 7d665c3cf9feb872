# Stress profile of the ring studies. Every ring net toggles, so its probability is 0.5, and the
# tied pins take 0 or 1 from their constants. The times are 0 and twelve half-decade steps from
# 1e3 s, the last three being one, three and ten years.
supply_V = 1.2
times_s = [0.0, 1e3, 3.16228e3, 1e4, 3.16228e4, 1e5, 3.16228e5, 1e6, 3.16228e6, 1e7,
           3.15576e7, 9.46728e7, 3.15576e8]
seed = 4242
samples = 100
default = 0.5

[nets]

# The ring's profile with no default and no net listed, so no ring net has a probability
supply_V = 1.2
times_s = [0.0, 3.15576e8]
seed = 4242
samples = 100
default = "none"

[nets]

"""Studies of whole designs against transistor-level ngspice, and their gates."""

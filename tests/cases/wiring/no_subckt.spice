* capacitors with no subcircuit around them
C1 a b 1f

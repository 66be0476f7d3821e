"""The fixed entries of the Liberty tables that the kit comparison, the Verilog models and the cross-check quote."""

# Counted from 0, the middle of the 7 by 7 delay grid and the second point of the 4 by 4 constraint grid
DELAY_POINT = (3, 3)
CONSTRAINT_POINT = (1, 1)

# Second of the four indices of a pulse-width table
PULSE_POINT = 1

setup_hold.json is made by hand in the form that `python -m stave.char.setup_hold` writes, with round figures: one point held, one whose Liberty value lies 8.9 ps below the simulation (optimistic) and one whose Liberty value lies 108.4 ps above it (pessimistic), whose trial above the last bracket at the halved step failed.

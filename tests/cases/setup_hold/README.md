setup_hold.json holds round figures in the form that `python -m stave.char.setup_hold` writes: one point held, one whose Liberty value lies 8.9 ps below the simulation (optimistic) and one whose Liberty value lies 108.4 ps above it (pessimistic), whose trial above the last bracket at the halved step failed.

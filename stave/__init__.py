"""STAVE: radiation-tolerant datapath cells for IHP SG13G2, as KLayout PCells."""

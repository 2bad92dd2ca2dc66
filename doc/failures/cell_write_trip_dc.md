# Cell write trip from a DC sweep

The first write-trip measurement swept the bitline in a DC analysis and set the stored 1 at each step, first with a current pulse into q, then with a diode from a swept source. Both versions of benches/cell.sp at tt, 1.62 V, reported the cell as flipped with both bitlines at VDD: q ended at about 0.8 V, the symmetric solution of the cell with WL on. A forced half-cell sweep in the same run showed two stable states, so the cell was sound and the solver had left the stored 1 for the metastable point after the set source was released.

The write trip is now taken from quasi-static transient ramps that start from an `.ic` state: bl falls over 20 ns until q flips, returns to VDD, and then blb falls until qn flips back. A ramp that is too fast can only read low. The butterfly curves stay DC sweeps, since their driven node gives a unique solution.

# Layout: met3 beside the MIM caps

Routing tracks are met3, and so is the bottom plate of every cap_mim_m3_1. With the usual 0.8 µm channel margin, KLayout reported capm.2b_a (met3 at least 1.2 µm from a bottom plate) and Magic capm.11 (unrelated met3 at least 1.34 µm from the MIM) on every channel beside a row with a cap.

A row that holds a MIM now gets a 1.8 µm margin to the tracks on both sides, which leaves 1.6 µm from the track edge to the plate.

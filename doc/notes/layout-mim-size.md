# Layout: MIM units of C_OUT

The kit's cap_mim_m3_1 generator in Magic draws at most 30 × 30 µm of capm. Asked for the 70.7 × 70.7 µm C_OUT, it wrote a 30 × 30 µm cap with no error (read back from the GDS it wrote), about 18% of the value.

C_OUT is now nine units of 23.57 × 23.57 µm in parallel (xco_1 to xco_9 in the amp block), the same 5000 µm² of plate.

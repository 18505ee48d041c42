# Layout: resistor stripes and their heads

The long res_high_po sections of R_REF (up to 2572 µm) and the 1800 µm bias resistor are drawn as stripes of about 85 µm, each from the kit's generator, and the block files list the same stripes in series. Every stripe carries two heads, and in the kit's model a head adds as much as 0.968 µm of body at w = 0.35 µm and tt. A section of N stripes therefore takes (L − (N − 1) × 0.968 µm) / N for each stripe, so that the section keeps the resistance of the single device it replaces.

The rref bench at tt (`signoff sim signoff/eldtick.toml rref --corner tt`) gives R(38) = 3.926 MΩ before and after the split. Its box TC moves from 40.9 to 38.9 ppm/°C, because the heads that replace body length do not share the body's temperature coefficient.

# Layout: fringe of the MIM top-plate contact

The first extracted lock at tt ran at 88.36 kHz, 12.7% below the schematic (`signoff sim` of the lock bench on the output of `signoff extract signoff/core.toml`). In lock the frequency goes as 1/(C_SW + parasitics on SW and IC), and the extraction held 82 fF on SW and 79 fF on IC against the 1.245 pF of C_SW.

Of the 82 fF on SW, 54 fF came from the cap itself. Magic extracts the fringe from the met4 top-plate contact, which the generator draws over the whole plate, to the met3 bottom plate around it (a lone 24.8 µm cap extracted by Magic gives 54.5 fF between its plates beside the device). With the contact over 10% of the plate (`ccov 10`) the same cap gives 8.4 fF. Every MIM in the core is now drawn that way.

The IC net ran on a 290 µm met2 riser from the mirror's steering row across R_REF to the csw switches, 79 fF with 24 fF of it to floor. The mirror's steering switches and cascodes now sit in the row directly above the csw switches. After both changes SW carries 33.8 fF, IC 10.1 fF and the IC leg's drain d3 8.3 fF.

# Layout: close landings in the VCO group

## What we saw

The first drawing of the VCO group failed DRC in the KLayout deck (ct.2, m1.2) and in
Magic (mcon.2, met1.2) where two stubs of one net ended 0.2 to 0.35 µm apart on the
same li1 track.

## Cause

Each stub got its own met1 landing pad and contact, and two pads of the same net that
close together leave a gap under the contact and metal spacing rules.

## Fix

Landings of one net closer than a pad pitch on a track are merged into one pad with
one contact.

The second pass also stopped once with crossing stubs on b2, b3, o1 and o2. Turning
each device's drain toward its other devices had taken precedence over the nets it
shares with its neighbours (VSS, VL), which turned the level shifter's pull-downs so
that their stubs crossed. Shared nets now decide a device's orientation first, and
the drain rule only breaks ties.

## Small MIM caps

A 5 × 5 µm MIM tried as a bypass on FLOOR failed LVS with its plates swapped. The
layout script told the top plate's contact from the bottom plate's strip by width,
and on a cap that small the two are 0.47 and 0.48 µm wide. The script now tells them
apart by position, since the strip always lies to the right of the plate, and it
stops on any cell without exactly those two met4 shapes.

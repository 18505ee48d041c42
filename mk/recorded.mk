# Checks recorded in the README, outside signoff run since no row uses them

.PHONY: reset ripple-centred

# RST_N low for 5 ms after a lock, then the time back within 1 % (45 to 60 minutes extracted)
reset: all
	signoff sim signoff/eldtick.toml reset --corner ff_hot --out build/signoff/reset

# +-25 mV square centred on 1.80 V at each corner, three corners side by side
ripple-centred: all
	signoff sim signoff/eldtick.toml ripple_centred --corner tt,ss_cold,ff_hot -j 3 --out build/signoff/ripple_centred

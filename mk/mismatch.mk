# Block mismatch at tt over 30 fixed seeds

.PHONY: mismatch
mismatch: netlist
	signoff sim mismatch/blocks.toml amp mirror rref_code38 window --corner tt -j 3 --out build/signoff/mismatch | tee build/mismatch.txt

# ring.toml: planted layout fault refused by its own build

Once `make layout` also wrote the project's extraction, the planted fault with a phase buffer pair of three instances no longer reached LVS. The fault's build ran `make layout`, whose extraction step (`signoff extract`) matches the layout against the schematic and stopped with the same mismatch, so signoff counted a failed build and no catch.

The fault now builds only the GDS (`make build/layout/ring_core.gds`), and LVS in `signoff run signoff/ring.toml` refuses it as before (emitters=3 in the layout against 4 in the schematic).

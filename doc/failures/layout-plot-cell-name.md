# make layout-plot: undefined cell name

`make layout-plot` stopped in layout/plot_layout.py with a NameError before it wrote a PNG. The script read the top cell's name into `name`, reused `name` for the layer names in its colour loop, and chose the image size from `cell`, which was never set. The cell name is now kept in `cell`.

We drew the three plots again from the layouts of that commit. ring_core and sspd came out byte for byte as committed. The committed div2 plot had the ring's 1000 × 560 frame, which the script gives to ring_core alone, and is replaced by the target's own 700-pixel-wide plot of the same layout.

"""Measurements of the filter's benches.

Each bench's deck writes ngspice `wrdata` tables and `name value` parameter files into
its run folder; `python3 -m meas.BENCH [FOLDER]` reads them (FOLDER, else $SIGNOFF_DIR)
and prints the bench's figures as `name = number` lines.

Exit status: 0 all figures printed; 1 the circuit failed a check the bench makes (no
done, no peak inside the tones, no unity-gain crossing, RF line DC off vcm); 2 the data
cannot give a figure (missing file or column, unparsed line, NaN, empty window).
A run that exits 2, or 1 before printing, prints no figure at all.
"""

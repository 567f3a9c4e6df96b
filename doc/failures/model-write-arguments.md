# Model: sweep deck wrote no raw file

A model deck with 501 points ran its transient and then wrote no raw file, and ngspice still exited with status 0.

## Cause

The deck named every saved vector on its `write` line. ngspice refused the long line with "write: too many args", which does not begin with "Error", so the deck runner saw no failure.

## Fix

measure/model.py lists the vectors on one `.save` line for each point and writes the raw file with a bare `write`. run_points fails with the log's path when the raw file is missing, and when the run stops short of its end time.

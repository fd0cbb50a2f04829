# KLayout batch mode exits 0 on SystemExit

The first `klayout -zz -r layout/lna_core.py` stopped on a cparasitic line still in the stage netlists, wrote no GDS, printed nothing and exited with status 0, so `make layout` would have passed with no layout behind it. KLayout's batch mode swallows Python's SystemExit.

The script now reports every stop on stderr and leaves through `os._exit(1)`, and any other exception is caught at the top and ends the same way. A stop in the script therefore fails `make layout`, and the signoff run that depends on it.

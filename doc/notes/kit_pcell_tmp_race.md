# The kit's PCell library and a shared temporary folder

In a clean-clone CI run of commit 4bddfa0 the DAC's divider fault failed to build: its `make merged` stopped in layout/lna_dac.py with "the kit's library SG13_dev has no PCell rsil", after a FileNotFoundError for ptap1_code.py in the kit's Python. The same fault had built in the run before.

The kit's PCell library preprocesses each of its modules into the temporary folder under a fixed name (ptap1_code_pre.py and so on), loads it and deletes it. signoff builds the faults of a configuration side by side, and the power-down fault and the divider fault both rebuild the layouts, so two KLayout runs started together and one deleted the other's copy before it was loaded. Whether it happens depends on timing, which is why the earlier run passed.

Every KLayout run in mk/layout.mk now gets a temporary folder of its own (mktemp -d, removed after the run), so no two runs share those files. Two `make layout` runs started together on the same tree then both finished.

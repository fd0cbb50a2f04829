# Model bench: power-down current read with vctrl held at 0 V

The first model bench read 55.8 uA of supply current in power-down at tt, where the powerdown bench
reads under 2 uA at ff_hot. The core block holds the core's vctrl pin with a source at 0 V so that
the GCT is off, and in power-down the gain stage's PMOS pulls the GCT gate to VDD, so current ran
from VDD through that PMOS and the 20 kohm gate filter into the source. The block now sets the
source to VDD before its power-down operating point, as the DAC leaves vctrl in power-down, and reads
0.029 uA at tt (`signoff sim signoff/semper_gain.toml model --corner tt`). The model uses the figure
only for its supply current before pd falls.

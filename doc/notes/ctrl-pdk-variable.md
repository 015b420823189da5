# Cell paths and the PDK variable

The first `make ctrl` failed because Yosys could not find the sg13g2 Liberty file. The
top Makefile sets `PDK` with `?=`, so a `PDK` already exported by the shell for another
kit wins, and the cell paths built from `$(PDK_ROOT)/$(PDK)` pointed into that kit.

The standard cells exist only in ihp-sg13g2, so `rtl/rtl.mk` now builds every cell path
from `$(PDK_ROOT)/ihp-sg13g2` and ignores `PDK`.

# Phase 1 pulse fitted upside down

A toggle to phase 1 first pulls about 2 mA out of VOUT for a nanosecond while the bottom
plates charge, and only then delivers the exponential packet, whose peak is 1.2 mA. The
first time-constant fit took the pulse's sign from its largest sample and so fitted the
bottom-plate spike. The sign now comes from the net charge of the window, and the fit
uses the samples after the peak that lie between 50 % and 5 % of it.

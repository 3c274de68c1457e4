# The FSM's flow stops when `make test` runs the sign-offs side by side

In the clean-clone CI of 5fa22bd, the rows fsm_setup, fsm_hold and fsm_route failed: the kit's
stock OpenROAD flow stopped with "No rule to make target ... 2_1_floorplan.sdc". `make test`
now runs the channel's and the core's sign-offs with `$(MAKE) -j2 --output-sync=target`; make
exports MAKEFLAGS (the jobserver, the output sync) and MAKELEVEL to its children, and the
flow, itself a make started from zanchop/fsmflow.py, took them as its own and ran its
recursive targets in an order that its Makefile does not support.

Fix: zanchop/fsmflow.py starts the stock flow with MAKEFLAGS, MFLAGS and MAKELEVEL removed
from its environment, so it runs as it does from a shell, whatever starts the sign-off.

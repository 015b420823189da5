# control logic place and route

.PHONY: logic_flow

logic_flow: build/ctrl_gates.v
	flow/run_flow.sh

.PHONY: flow

# pll_ctrl through the stock OpenROAD flow, work folders in build/flow
flow:
	bash flow/run.sh

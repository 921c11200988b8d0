.PHONY: flow

# sequencer through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	bash flow/run.sh

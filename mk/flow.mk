# Trim SAR through the stock OpenROAD flow, timed at the slow and fast corners

.PHONY: flow

flow:
	bash flow/run.sh build/flow

.PHONY: flow

# the same run as the flow bench, outside sign-off
flow:
	bash flow/run.sh build/flow

# TRIM SAR
# routed trim_sar in build/sar_flow, with its route and slack figures
.PHONY: sar-flow sar-bench

sar-flow:
	bash flow/sar_flow.sh

sar-bench:
	bash benches/sar_bench.sh

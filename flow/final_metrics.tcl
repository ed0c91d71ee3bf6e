# the final report's metrics give the area and cell count that the flow script reads
set ::env(SKIP_REPORT_METRICS) 0

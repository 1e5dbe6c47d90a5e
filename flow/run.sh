#!/bin/sh
set -e
cd "$(dirname "$0")/.."

rm -rf build/flow
mkdir -p build/flow
flow="make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk"

$flow > build/flow/flow.log 2>&1

for corner in slow fast typical; do
    REPORT_CORNER=$corner $flow run RUN_SCRIPT=flow/report.tcl RUN_LOG_NAME_STEM=7_report_$corner \
        > build/flow/report_$corner.log 2>&1
done

#!/bin/sh
# Stand-in for ngspice in the characteriser's tests
# FAKE_NGSPICE says what to do: late:FILE, log:FILE, exit:CODE or record:FILE
mode="${FAKE_NGSPICE:-}"
case "$mode" in
    late:*)
        sleep 1.5
        echo "characterised" > "${mode#late:}"
        ;;
    log:*)
        cat "${mode#log:}"
        ;;
    exit:*)
        echo "fake ngspice stops"
        exit "${mode#exit:}"
        ;;
    record:*)
        echo "start" >> "${mode#record:}"
        sleep 0.3
        echo "end" >> "${mode#record:}"
        echo "characterised"
        ;;
    *)
        echo "FAKE_NGSPICE is not set" >&2
        exit 2
        ;;
esac

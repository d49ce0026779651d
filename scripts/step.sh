#!/usr/bin/env bash
# Timed build step
name=$1
shift
echo "== $name"
start=$(date +%s)
"$@"
status=$?
echo "== $name: $(( $(date +%s) - start )) s wall, exit $status"
exit $status

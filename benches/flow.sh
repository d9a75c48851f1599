#!/bin/bash
exec "$(dirname "$0")/../flow/run.sh" "$@"

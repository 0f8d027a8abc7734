#!/bin/sh
# Stands in for signoff in test_make.py: prints $STUB_ANSWERS/NAME.log and exits with NAME.exit
name=$(basename "$2" .toml)
cat "$STUB_ANSWERS/$name.log"
exit "$(cat "$STUB_ANSWERS/$name.exit")"

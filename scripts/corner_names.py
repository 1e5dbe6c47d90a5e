#!/usr/bin/env python3
import sys
import tomllib

with open(sys.argv[1], "rb") as handle:
    config = tomllib.load(handle)
print(" ".join(corner["name"] for corner in config.get("corner", [])))

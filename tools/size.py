#!/usr/bin/env python3
"""Device sizes of every block"""
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

for block in ("bias", "ctrl", "stage", "dcoc"):
    module = importlib.import_module(f"size_{block}")
    print(f"== {block}")
    for device, kind, w, l, why in module.rows():
        print(f"{device:24s} {kind:16s} W={w:8.2f} L={l:6.2f}  {why}")

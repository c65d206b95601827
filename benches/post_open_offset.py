#!/usr/bin/env python3
"""Post script of the open_offset bench"""
import os
from pathlib import Path

lines = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "open_offset.txt").read_text().split()
if len(lines) != 2 or lines[0] != "vod":
    raise SystemExit(f"post_open_offset: unexpected contents {lines!r}")
print(f"open_offset_mv = {abs(float(lines[1])) * 1e3:.3f}")

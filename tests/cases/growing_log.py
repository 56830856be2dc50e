# Stand-in for signoff sim that writes a bench log line by line

# Usage: growing_log.py LOG RUN_FOLDER [RUN_FOLDER ...] [--cut BYTES] [--status N]
# Each run folder gets LOG as its command.log, one line at a time and the runs in
# turn. --cut stops every log after that many bytes, as a bench that was killed
# mid-line would, and --status sets the exit status.

import argparse
import sys
import time
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("log", type=Path)
parser.add_argument("runs", type=Path, nargs="+")
parser.add_argument("--cut", type=int)
parser.add_argument("--status", type=int, default=0)
args = parser.parse_args()

text = args.log.read_bytes()[:args.cut]
lines = text.splitlines(keepends=True)

# Open every log first, as signoff does before it starts the command
streams = []
for run in args.runs:
    run.mkdir(parents=True, exist_ok=True)
    streams.append(open(run / "command.log", "wb", buffering=0))

for line in lines:
    for stream in streams:
        stream.write(line)
    time.sleep(0.01)
print(f"growing_log: wrote {len(lines)} lines to {len(streams)} logs", flush=True)
sys.exit(args.status)

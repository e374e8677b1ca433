#!/usr/bin/env python3
import sys

import loop_runs

if __name__ == "__main__":
    sys.exit(loop_runs.main())

import os
import sys

for folder in ("post", "layout", "flow"):
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", folder))

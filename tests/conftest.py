import os
import sys

for folder in ("post", "layout"):
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", folder))

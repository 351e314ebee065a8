import os
import sys

for folder in ("benches", "scripts"):
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", folder))

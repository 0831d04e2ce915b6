"""Print the pinned dependencies and test extras of pyproject.toml for pip."""

import sys
import tomllib

with open(sys.argv[1], "rb") as handle:
    project = tomllib.load(handle)["project"]
print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))

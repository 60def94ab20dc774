"""Project rows at the crossings: signoff/blocks.toml with the crossings' corners."""
import re
import sys

# take the corners of the crossings and everything else of the project's rows
crossings = open("crossings/calmbandpass.toml").read()
corners = "".join(re.findall(r"\[\[corner\]\]\n(?:[a-z_]+ = .*\n)+\n?", crossings))
blocks = open("signoff/blocks.toml").read()
head, rest = blocks.split("[[corner]]", 1)
tail = rest[rest.index("[library]"):]
head = head.replace("[models]", 'name = "crossings_blocks"\n\n[models]', 1)
sys.stdout.write("# written by crossings/blocks.py, do not edit\n" + head + corners + "\n" + tail)

# Deliberate test bug: swaps two inputs in the body of a built Verilog model, so
# that the model's function no longer matches the transistors. Run only on a copy.
import re
import sys
from pathlib import Path

path, first, second = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
text = path.read_text()
assign = re.search(r"^\s*assign .*$", text, re.M)
if assign is None:
    sys.exit(f"{path} has no assign statement")
line = assign.group(0)
names = {first: second, second: first}
swapped = re.sub(rf"\b({first}|{second})\b", lambda match: names[match.group(1)], line)
if swapped == line:
    sys.exit(f"{path}: neither {first} nor {second} is in {line.strip()!r}")
path.write_text(text.replace(line, swapped))

import sys
from pathlib import Path

arguments = sys.argv[1:]
output = "logic_output_good.txt"
if arguments and not arguments[0].startswith("--"):
    output = arguments.pop(0)
Path("logic_power_arguments.txt").write_text("\n".join(arguments) + "\n")
print(Path(__file__).with_name(output).read_text(), end="")

# Decks composed under signoff
import os
import re
import sys

ROOT = os.getcwd()


def fail(msg):
    print(f"Error: {msg}")
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"no {name}: run under signoff")
    return value


def leaf_cells(netlist):
    with open(netlist) as f:
        return {m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", f.read(), re.M | re.I)}


def flatten(path, leaves, out):
    # inline the project's includes; the leaf cells come from the netlist
    with open(os.path.join(ROOT, path)) as f:
        for line in f:
            m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if m and not os.path.isabs(m.group(1)):
                inc = m.group(1)
                name = os.path.splitext(os.path.basename(inc))[0].lower()
                if inc.startswith("cells/") and name in leaves:
                    continue
                flatten(inc, leaves, out)
            else:
                out.append(line.replace("$ROOT", ROOT))


def compose(run, name, bench, header, netlist, leaves, folder=None):
    """A deck: header, netlist, the bench with its project includes inlined."""
    body = []
    flatten(bench, leaves, body)
    folder = folder or run
    os.makedirs(folder, exist_ok=True)
    sp = os.path.join(folder, name + ".sp")
    with open(sp, "w") as f:
        f.write(f"* {name} at {os.environ.get('SIGNOFF_CORNER', '?')}\n")
        f.write(f".include {header}\n.include {netlist}\n")
        f.writelines(body[1:])  # drop the bench's title line
    return sp

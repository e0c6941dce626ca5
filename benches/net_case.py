import sys
from pathlib import Path

NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "e": 4, "g": 4, "q": 3, "m": 4}


class NetlistError(ValueError):
    pass


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def scopes(text):
    """nets of each subcircuit, and of the top level, by scope name"""
    found = {"(top)": set()}
    scope = "(top)"
    in_control = False
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        if in_control or keyword in (".endc",):
            continue
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"unnamed subcircuit: {line}")
            scope = words[1]
            found[scope] = {word for word in words[2:] if "=" not in word}
        elif keyword == ".ends":
            scope = "(top)"
        elif keyword.startswith("."):
            continue
        elif keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if not nodes:
                raise NetlistError(f"instance with no nodes: {line}")
            found[scope].update(nodes)
        elif keyword[0] in NODE_COUNTS:
            count = NODE_COUNTS[keyword[0]]
            if len(words) < count + 1:
                raise NetlistError(f"too few nodes: {line}")
            found[scope].update(words[1:count + 1])
        else:
            raise NetlistError(f"unknown element: {line}")
    return found


def case_clashes(text):
    """pairs of nets in one scope that differ by case alone, which spice folds into one"""
    clashes = []
    for scope, nets in scopes(text).items():
        folded = {}
        for name in sorted(nets):
            folded.setdefault(name.lower(), []).append(name)
        clashes += [(scope, names) for names in folded.values() if len(names) > 1]
    return clashes


def main(paths):
    status = 0
    for path in paths:
        for scope, names in case_clashes(Path(path).read_text()):
            print(f"{path}: {scope}: nets {' '.join(names)} differ by case alone")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

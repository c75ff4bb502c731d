"""Two Liberty sets compared value by value: python -m kumo.char.compare BEFORE AFTER [--report PATH]."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from kumo.char import read
from kumo.errors import KumoError
from kumo.provenance import commit

RELATIVE = 0.01
TIME_NS = 0.002  # 2 ps, the floor of a time value's tolerance
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KEYED_BY = ("related_pin", "timing_type", "when")  # what tells apart groups without arguments


@dataclass(frozen=True)
class Difference:
    path: str
    before: float
    after: float
    allowed: float

    @property
    def absolute(self):
        return abs(self.after - self.before)

    @property
    def relative(self):
        return self.absolute / abs(self.before) if self.before else (0.0 if not self.after else float("inf"))

    @property
    def inside(self):
        return self.absolute <= self.allowed


def allowed(path, before):
    """1 % of the value before, or 2 ps for a time value where that is larger."""
    relative = RELATIVE * abs(before)
    return max(relative, TIME_NS) if _kind(path) in TIME_TABLES else relative


def _number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def _group_name(group, siblings):
    """kind(args), or kind[related_pin=..,...] for a group that has no arguments, with a count where two match."""
    if group.args:
        name = f"{group.kind}({','.join(group.args)})"
    else:
        keys = [f"{key}={group.attributes[key]}" for key in KEYED_BY if key in group.attributes]
        name = f"{group.kind}[{','.join(keys)}]"
    same = [g for g in siblings if g.kind == group.kind and g.args == group.args
            and all(g.attributes.get(k) == group.attributes.get(k) for k in KEYED_BY)]
    return name if len(same) == 1 else f"{name}#{same.index(group)}"


def _list(args):
    """The numbers of each argument of a complex attribute, or the argument's text where it holds no number list."""
    result = []
    for arg in args:
        words = [_number(word) for word in arg.split(",")]
        result.append(words if all(w is not None for w in words) else arg)
    return result


def values(group, prefix=""):
    """{path: number or text} of every attribute below group; a complex attribute gives one path a number."""
    found = {}
    here = prefix or _group_name(group, [group])
    for key, value in group.attributes.items():
        if isinstance(value, list):
            for n, args in enumerate(value):
                for a, item in enumerate(_list(args)):
                    if isinstance(item, list):
                        for i, number in enumerate(item):
                            found[f"{here}/{key}#{n}/[{a}][{i}]"] = number
                    else:
                        found[f"{here}/{key}#{n}/[{a}]"] = item
        else:
            number = _number(value)
            found[f"{here}/{key}"] = number if number is not None else value
    for child in group.groups:
        found.update(values(child, f"{here}/{_group_name(child, group.groups)}"))
    return found


def load(path):
    path = Path(path)
    if not path.is_file():
        raise KumoError(f"{path}: no such Liberty file")
    try:
        return values(read.parse(path.read_text()))
    except KumoError as error:
        raise KumoError(f"{path}: {error}") from None


@dataclass
class Comparison:
    numbers: int  # values compared
    differences: list  # every Difference, inside or not
    only_before: list  # paths
    only_after: list
    changed_text: list  # (path, before, after)
    files_only_before: list
    files_only_after: list

    @property
    def outside(self):
        return [d for d in self.differences if not d.inside]

    @property
    def passed(self):
        return not (self.outside or self.only_before or self.only_after or self.changed_text
                    or self.files_only_before or self.files_only_after)


def compare(before_folder, after_folder):
    """Every .lib of both folders, matched by file name."""
    before_files = {p.name: p for p in Path(before_folder).glob("*.lib")}
    after_files = {p.name: p for p in Path(after_folder).glob("*.lib")}
    if not before_files and not after_files:
        raise KumoError(f"no Liberty file in {before_folder} or {after_folder}")
    result = Comparison(0, [], [], [], [], sorted(set(before_files) - set(after_files)),
                        sorted(set(after_files) - set(before_files)))
    for name in sorted(set(before_files) & set(after_files)):
        before, after = load(before_files[name]), load(after_files[name])
        result.only_before += [f"{name}:{path}" for path in before if path not in after]
        result.only_after += [f"{name}:{path}" for path in after if path not in before]
        for path in sorted(before.keys() & after.keys()):
            old, new = before[path], after[path]
            if isinstance(old, float) and isinstance(new, float):
                result.numbers += 1
                result.differences.append(Difference(f"{name}:{path}", old, new, allowed(path, old)))
            elif old != new:
                result.changed_text.append((f"{name}:{path}", old, new))
    result.only_before.sort()
    result.only_after.sort()
    result.changed_text.sort()
    return result


def _kind(path):
    """The table or attribute that a value belongs to, for the summary."""
    parts = path.split("/")
    named = [p for p in parts if not p.startswith("[")]
    last = named[-1].split("#")[0]
    return named[-2].split("(")[0].split("#")[0] if last == "values" else last


def report(result, before_folder, after_folder, command):
    lines = [f"Generated by {command} at commit {commit()}; do not edit.",
             "",
             f"Liberty of {after_folder} against {before_folder}, value by value. A value passes when it lies within "
             f"{RELATIVE:.0%} of the value before, or within {TIME_NS * 1000:g} ps for a delay or transition "
             "where that is larger.",
             "",
             f"values compared: {result.numbers}",
             f"values outside the tolerance: {len(result.outside)}",
             f"values only before: {len(result.only_before)}",
             f"values only after: {len(result.only_after)}",
             f"text attributes that differ: {len(result.changed_text)}",
             f"files only before: {', '.join(result.files_only_before) or 'none'}",
             f"files only after: {', '.join(result.files_only_after) or 'none'}",
             "",
             "largest differences of each kind (share of the tolerance used, relative, absolute):"]
    kinds = {}
    for difference in result.differences:
        kind = _kind(difference.path)
        share = difference.absolute / difference.allowed if difference.allowed else (
            0.0 if not difference.absolute else float("inf"))
        if kind not in kinds or share > kinds[kind][0]:
            kinds[kind] = (share, difference)
    for kind in sorted(kinds):
        share, d = kinds[kind]
        lines.append(f"  {kind}: {share:.1%} of the tolerance, {d.relative:.3%}, {d.absolute:.6g} "
                     f"({d.before:.6g} before, {d.after:.6g} after) at {d.path}")
    for title, items in (("outside the tolerance", [f"{d.path}: {d.before:.6g} before, {d.after:.6g} after, "
                                                    f"{d.absolute:.6g} against {d.allowed:.6g}"
                                                    for d in result.outside]),
                         ("only before", result.only_before), ("only after", result.only_after),
                         ("text that differs", [f"{p}: {a!r} before, {b!r} after" for p, a, b in result.changed_text])):
        if items:
            lines += ["", f"{title}:"] + [f"  {item}" for item in items]
    lines += ["", "verdict: " + ("every value inside the tolerance" if result.passed else "FAILED")]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kumo.char.compare")
    parser.add_argument("before", help="folder of the Liberty files before")
    parser.add_argument("after", help="folder of the Liberty files after")
    parser.add_argument("--report", help="file to write the report into as well")
    args = parser.parse_args(argv)
    command = "python -m kumo.char.compare " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        result = compare(args.before, args.after)
    except KumoError as error:
        print(f"kumo: {error}", file=sys.stderr)
        return 1
    text = report(result, args.before, args.after, command)
    print(text, end="")
    if args.report:
        Path(args.report).write_text(text)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())

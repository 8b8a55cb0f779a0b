"""The ports of a SystemVerilog module, read from its ANSI port list (as the logic's files write
them: one `input|output logic [range] name` a line)."""
from __future__ import annotations

import re
from dataclasses import dataclass

_PORT = re.compile(r"^\s*(input|output)\s+logic\s*(\[[^\]]*\])?\s*([A-Za-z_]\w*)\s*,?\s*$")


@dataclass
class Port:
    direction: str
    name: str


def module_ports(text: str) -> list[Port]:
    """Ports of the first module in `text`; a module with no parsed port is an error."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    m = re.search(r"\bmodule\s+\w+", text)
    if not m:
        raise ValueError("no module in the text")
    body = text[m.end():]
    end = body.find(");")
    if end < 0:
        raise ValueError("module port list does not end")
    # the port list is the last parenthesised list before ');' (after any #( parameters ))
    head = body[:end]
    start = head.rfind(") (")
    start = start + 3 if start >= 0 else head.find("(") + 1
    ports = []
    for line in head[start:].splitlines():
        pm = _PORT.match(line)
        if pm:
            ports.append(Port(pm.group(1), pm.group(3)))
        elif re.match(r"^\s*(input|output|inout)\b", line):
            raise ValueError(f"port line not understood: {line.strip()!r}")
    if not ports:
        raise ValueError("no port parsed")
    return ports

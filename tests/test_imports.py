"""The direction of the project's imports (README, "Layout of the project"): report -> bench ->
meas -> model -> the lowest modules (model.timing, model.prbs, model.eye). Every import of the
project's Python packages is read from the source (module level and inside functions alike); no
module is imported to find them."""
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGES = ("model", "meas", "bench", "report")
# The lowest modules, which every layer imports downward: the lane's timing and stimulus, the PRBS7
# generator and checker, the eye definitions. They import nothing of the project.
LOWEST = ("model.timing", "model.prbs", "model.eye")
# Import cycles that stand today, each with its reason (none); a new one fails.
KNOWN_CYCLES: dict = {}


def module_name(path: Path, root: Path = ROOT) -> str:
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def project_imports(source: str, name: str, modules: set[str], is_package: bool = False
                    ) -> set[str]:
    """The project's modules that one module's source imports: `import a.b`, `from a import b`
    (a.b when a.b is a module, else a), `from a.b import c`, relative imports resolved against
    name (a package's own name when is_package). A package import counts as its __init__
    module. Syntax errors propagate."""
    out = set()
    package = name if is_package else name.rpartition(".")[0]
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            targets = [a.name for a in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                up = package.split(".")
                up = up[:len(up) - (node.level - 1)]
                base = ".".join(up + ([base] if base else []))
            targets = [f"{base}.{a.name}" if f"{base}.{a.name}" in modules else base
                       for a in node.names]
        else:
            continue
        for t in targets:
            while t and t not in modules:
                t = t.rpartition(".")[0]
            if t and t.split(".")[0] in PACKAGES:
                out.add(t)
    out.discard(name)
    return out


def import_graph(root: Path = ROOT) -> dict[str, set[str]]:
    files = [p for pkg in PACKAGES for p in sorted((root / pkg).rglob("*.py"))]
    if not files:
        raise FileNotFoundError(f"no Python module under {root} in {PACKAGES}")
    modules = {module_name(p, root) for p in files}
    return {module_name(p, root): project_imports(p.read_text(), module_name(p, root), modules,
                                                  p.name == "__init__.py")
            for p in files}


def cycles(graph: dict[str, set[str]]) -> list[frozenset[str]]:
    """The strongly connected components of more than one module (Tarjan's algorithm)."""
    index, low, stack, on, out = {}, {}, [], set(), []

    def visit(v):
        index[v] = low[v] = len(index)
        stack.append(v)
        on.add(v)
        for w in graph.get(v, ()):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            comp = set()
            while True:
                w = stack.pop()
                on.discard(w)
                comp.add(w)
                if w == v:
                    break
            if len(comp) > 1:
                out.append(frozenset(comp))

    for v in sorted(graph):
        if v not in index:
            visit(v)
    return out


def package(mod: str) -> str:
    return mod.split(".")[0]


GRAPH = import_graph()


def test_graph_reads_the_tree():
    # the four packages are there and the lane bench's known imports are found
    assert {package(m) for m in GRAPH} == set(PACKAGES)
    assert {"bench.bringup", "meas.characterise", "model.timing"} <= GRAPH["bench.lane"]
    assert {"meas.blocks.read", "meas.blocks.strobe"} <= GRAPH["meas.characterise"]


@pytest.mark.parametrize("low", LOWEST)
def test_the_lowest_modules_import_nothing_of_the_project(low):
    assert GRAPH[low] == set()


@pytest.mark.parametrize("low", ["model", "meas"])
def test_model_and_meas_never_import_the_benches_or_reports(low):
    bad = {m: sorted(d for d in deps if package(d) in ("bench", "report"))
           for m, deps in GRAPH.items() if package(m) == low}
    assert {m: d for m, d in bad.items() if d} == {}


def test_benches_never_import_reports():
    bad = {m: sorted(d for d in deps if package(d) == "report")
           for m, deps in GRAPH.items() if package(m) == "bench"}
    assert {m: d for m, d in bad.items() if d} == {}


def test_model_imports_nothing_above_it():
    # the model's modules import only each other (the eye and PRBS7 definitions are model/'s own)
    bad = {m: sorted(d for d in deps if package(d) != "model")
           for m, deps in GRAPH.items() if package(m) == "model"}
    assert {m: d for m, d in bad.items() if d} == {}


def test_no_new_import_cycle():
    found = set(cycles(GRAPH))
    assert found - set(KNOWN_CYCLES) == set()


# ---------------------------------------------------------------- the reader on known trees

def _tree(tmp_path, files):
    for rel, text in files.items():
        p = tmp_path / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return tmp_path


def test_reader_finds_each_form_of_import(tmp_path):
    root = _tree(tmp_path, {
        "model/__init__.py": "", "model/a.py": "", "model/b.py": "from model import a\n",
        "meas/__init__.py": "", "meas/c.py": "import model.b\n",
        "bench/__init__.py": "", "bench/d.py": "def f():\n    from meas.c import x\n",
        "report/__init__.py": "", "report/e.py": "from . import f\nimport numpy\n",
        "report/f.py": "from bench import d as L\n"})
    g = import_graph(root)
    assert g["model.b"] == {"model.a"}
    assert g["meas.c"] == {"model.b"}
    assert g["bench.d"] == {"meas.c"}          # an import inside a function counts
    assert g["report.e"] == {"report.f"}       # relative, and numpy is not the project's
    assert g["report.f"] == {"bench.d"}
    assert cycles(g) == []


def test_cycle_found_in_both_orders():
    assert cycles({"a": {"b"}, "b": {"a"}}) == [frozenset({"a", "b"})]
    assert cycles({"b": {"a"}, "a": {"b"}, "c": {"a"}}) == [frozenset({"a", "b"})]
    assert cycles({"a": {"b"}, "b": {"c"}, "c": set()}) == []


def test_garbled_source_fails(tmp_path):
    with pytest.raises(SyntaxError):
        project_imports("from model import (\n", "model.x", {"model.x"})


def test_empty_tree_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        import_graph(tmp_path)

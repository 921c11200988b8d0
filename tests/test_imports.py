import ast
from pathlib import Path

PACKAGE = Path(__file__).parent.parent / "tameas"


def module_name(path, package=PACKAGE):
    parts = ["tameas", *path.relative_to(package).with_suffix("").parts]
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(name, source, modules, is_package=False):
    """Modules of the package that one file imports anywhere, in functions too."""
    package = name if is_package else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = package
            for _ in range(node.level - 1):
                base = base.rpartition(".")[0]
            if node.level:
                base = f"{base}.{node.module}" if node.module else base
            else:
                base = node.module
            targets = [base] + [f"{base}.{alias.name}" for alias in node.names]
        else:
            continue
        found.update(target for target in targets if target in modules)

    # importing a module runs the packages above it first
    parent = name.rpartition(".")[0]
    while parent:
        found.add(parent)
        parent = parent.rpartition(".")[0]
    found.discard(name)
    return found


def import_graph(package=PACKAGE):
    names = {path: module_name(path, package) for path in sorted(package.rglob("*.py"))}
    modules = set(names.values())
    return {name: imports(name, path.read_text(), modules, path.name == "__init__.py")
            for path, name in names.items()}


def circle(graph):
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for target in sorted(graph[node]):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(graph):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


def test_graph_sees_imports_inside_functions():
    source = "def run():\n    from ..model import run_model\n"
    modules = {"tameas", "tameas.model", "tameas.posts", "tameas.posts.mismatch"}
    found = imports("tameas.posts.mismatch", source, modules)
    assert found == {"tameas", "tameas.model", "tameas.posts"}


def test_circle_is_found():
    assert circle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert circle({"a": {"b"}, "b": set()}) is None


def test_package_has_no_import_circle():
    assert circle(import_graph()) is None


def test_every_post_runs_as_a_module():
    for path in (PACKAGE / "posts").glob("*.py"):
        if path.name not in ("__init__.py", "__main__.py", "common.py"):
            assert 'if __name__ == "__main__":' in path.read_text(), path.name

import ast
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


# IMPORT GRAPH

def module_name(path, top):
    parts = list(path.relative_to(top.parent).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def package_of(path, top):
    name = module_name(path, top)
    return name if path.name == "__init__.py" else name.rpartition(".")[0]


def imports(top):
    """{module: modules of the package that it imports anywhere, its parent package's __init__ too}."""
    if not (top / "__init__.py").is_file():
        raise FileNotFoundError(f"{top} is not a package")
    files = {module_name(path, top): path for path in sorted(top.rglob("*.py"))}
    graph = {}
    for name, path in files.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        package = package_of(path, top)
        found = set()
        # running a module runs its package's __init__ first
        if path.name != "__init__.py" and package in files:
            found.add(package)
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                found |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    anchor = package.split(".")[:len(package.split(".")) - node.level + 1]
                    base = ".".join(anchor + ([node.module] if node.module else []))
                found.add(base)
                found |= {f"{base}.{alias.name}" for alias in node.names}
        graph[name] = {module for module in found if module in files and module != name}
    return graph


def circles(graph):
    """Each circle of imports once, as the list of modules along it, starting at its least name."""
    found = set()

    def visit(module, path):
        for other in sorted(graph[module]):
            if other in path:
                loop = path[path.index(other):]
                start = loop.index(min(loop))
                found.add(tuple(loop[start:] + loop[:start]))
            else:
                visit(other, path + [other])

    for module in sorted(graph):
        visit(module, [module])
    return sorted(found)


def test_enlat_has_no_import_circle():
    assert not circles(imports(ROOT / "enlat"))


def test_the_characterisers_share_one_module_and_import_no_main():
    graph = imports(ROOT / "enlat")
    for cell in ("bit", "rport", "pgen"):
        assert "enlat.characterise.jobs" in graph[f"enlat.characterise.{cell}"]
    assert not [module for module, found in graph.items() if "enlat.characterise.library" in found
                and module != "enlat.characterise.__main__"]


# THE CHECK ITSELF

def scratch(tmp_path):
    copy = tmp_path / "enlat"
    shutil.copytree(ROOT / "enlat", copy, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def test_a_planted_two_module_circle_is_found(tmp_path):
    copy = scratch(tmp_path)
    # spice is imported by word, so word imported back closes a circle of two
    spice = copy / "spice.py"
    spice.write_text(spice.read_text() + "\n\ndef late():\n    from . import word\n    return word\n")
    assert circles(imports(copy)) == [("enlat.spice", "enlat.word")]


def test_a_circle_through_a_relative_import_two_levels_up_is_found(tmp_path):
    copy = scratch(tmp_path)
    (copy / "word.py").write_text((copy / "word.py").read_text() + "\nfrom .characterise import jobs\n")
    assert ("enlat.characterise.jobs", "enlat.word") in circles(imports(copy))


def test_a_package_init_that_imports_its_module_is_a_circle(tmp_path):
    copy = scratch(tmp_path)
    (copy / "characterise" / "__init__.py").write_text("from . import jobs\n")
    assert ("enlat.characterise", "enlat.characterise.jobs") in circles(imports(copy))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_every_circle_is_reported_once_whichever_module_starts_it(tmp_path, order):
    top = tmp_path / "toy"
    top.mkdir()
    (top / "__init__.py").write_text("")
    first, second = order
    (top / f"{first}.py").write_text(f"from . import {second}\n")
    (top / f"{second}.py").write_text(f"from .{first} import name\n")
    assert circles(imports(top)) == [("toy.a", "toy.b")]


def test_a_module_that_does_not_parse_fails(tmp_path):
    copy = scratch(tmp_path)
    (copy / "word.py").write_text("from . import (spice\n")
    with pytest.raises(SyntaxError):
        imports(copy)


def test_a_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        imports(tmp_path / "enlat")

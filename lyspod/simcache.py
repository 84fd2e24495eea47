"""Simulator runs and builds kept for the rest of one sign-off run, by the content of what they read.

The lane, model and offset benches characterise the same corner with the same decks, the delay and
ZQ benches rerun decks of the characterisation, and every bench that trains builds the same
Verilator testbench. Within one sign-off run, the first bench to reach a deck runs it; a bench that
reaches the same deck later (or while it runs) waits for it and takes a copy of its output files.

A deck's key is the SHA-256 of its text without the title line and comment lines, with every
.include and .lib path and every other path of an existing file replaced by the key of that file's
content (read the same way, so included files are followed), of the folder's .spiceinit, and of the
simulator's binary (path, size and time). A build's key is the SHA-256 of its command line without
its work folder, of every source and every file of its include folders, and of the tools' binaries.
Two runs with one key read the same inputs. A run that fails is not kept.

The store sits in the sign-off run's own folder (the parent of spec/BENCH/CORNER in SIGNOFF_DIR),
which the sign-off empties when it starts, so each sign-off run, and each fault rerun in its own
folder, simulates everything it judges at least once. Outside a sign-off run nothing is kept.
"""
import contextlib
import fcntl
import hashlib
import json
import os
import shutil
import time
from pathlib import Path

ENVIRONMENT = "SIGNOFF_DIR"
NOTE = "simcache.txt"


# WHERE

def store_root(environ=None):
    """The store of the sign-off run that environ belongs to, or None outside a sign-off run."""
    environ = os.environ if environ is None else environ
    folder = environ.get(ENVIRONMENT, "").strip()
    if not folder:
        return None
    folder = Path(folder)
    if len(folder.parts) < 4 or folder.parent.parent.name != "spec":
        return None
    return folder.parent.parent.parent / "simcache"


# KEYS

_FILES = {}


def _tool(name):
    path = shutil.which(name)
    if path is None:
        return f"{name}:missing"
    real = os.path.realpath(path)
    stat = os.stat(real)
    return f"{real}:{stat.st_size}:{stat.st_mtime_ns}"


def _path_token(token, base):
    """The key of the file that token names (absolute, or relative to base), or None."""
    bare = token.strip("'\"")
    if not bare or "/" not in bare and "." not in bare:
        return None
    path = Path(bare) if bare.startswith("/") else Path(base) / bare
    try:
        if path.is_file():
            return file_key(path)
    except OSError:
        return None
    return None


def _line(line, base):
    """One line of SPICE text with each file it names replaced by that file's key."""
    out = []
    for field in line.split():
        name, equals, value = field.rpartition("=")
        key = _path_token(value, base)
        out.append(field if key is None else f"{name}{equals}<{key}>")
    return " ".join(out)


def text_key(text, base, title=True):
    """The key of SPICE text read from folder base; title drops the first line, as ngspice does."""
    lines = text.splitlines()
    if title and lines:
        lines = lines[1:]
    digest = hashlib.sha256()
    for raw in lines:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        digest.update(_line(line, base).encode())
        digest.update(b"\n")
    return digest.hexdigest()


def file_key(path):
    path = Path(path).resolve()
    stat = path.stat()
    stamp = (str(path), stat.st_size, stat.st_mtime_ns)
    if stamp not in _FILES:
        data = path.read_bytes()
        try:
            text = data.decode()
        except UnicodeDecodeError:
            _FILES[stamp] = hashlib.sha256(data).hexdigest()
        else:
            _FILES[stamp] = text_key(text, path.parent, title=False)
    return _FILES[stamp]


def deck_key(folder, deck_name):
    """The key of the ngspice run of folder/deck_name in folder."""
    folder = Path(folder)
    digest = hashlib.sha256()
    digest.update(_tool("ngspice").encode())
    init = folder / ".spiceinit"
    digest.update(init.read_bytes() if init.is_file() else b"no .spiceinit")
    digest.update(text_key((folder / deck_name).read_text(), folder).encode())
    return "ngspice-" + digest.hexdigest()


def build_key(command, work, sources, include_dirs, tools=("verilator", "g++", "make")):
    """The key of a build: its command line with the work folder left out, every source and every
    file of the include folders by content, and the tools' binaries."""
    digest = hashlib.sha256()
    for tool in tools:
        digest.update(_tool(tool).encode())
    work = str(Path(work))
    digest.update(json.dumps([part.replace(work, "<work>") for part in command]).encode())
    files = [Path(path) for path in sources]
    for folder in include_dirs:
        files += sorted(path for path in Path(folder).iterdir() if path.is_file())
    for path in files:
        digest.update(str(path.name).encode())
        digest.update(hashlib.sha256(Path(path).read_bytes()).digest())
    return "build-" + digest.hexdigest()


# STORE

def _snapshot(folder):
    return {path.name: (path.stat().st_size, path.stat().st_mtime_ns)
            for path in Path(folder).iterdir() if path.is_file()}


@contextlib.contextmanager
def _held(root, key):
    root.mkdir(parents=True, exist_ok=True)
    with open(root / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield root / key
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def _restore(entry, folder, keep):
    done = entry / "done.json"
    if not done.is_file():
        return False
    record = json.loads(done.read_text())
    for name in record["files"]:
        if name in keep:
            continue
        shutil.copy2(entry / name, Path(folder) / name)
    (Path(folder) / NOTE).write_text(f"output files copied from {entry}, first run in {record['folder']}\n")
    return True


def _store(entry, folder, names):
    """Keep folder's files of those names as the entry, written whole before it appears."""
    tmp = entry.with_name(entry.name + f".tmp{os.getpid()}")
    shutil.rmtree(tmp, ignore_errors=True)
    tmp.mkdir(parents=True)
    for name in names:
        shutil.copy2(Path(folder) / name, tmp / name)
    (tmp / "done.json").write_text(json.dumps({"folder": str(folder), "files": list(names), "time": time.time()}))
    shutil.rmtree(entry, ignore_errors=True)
    tmp.rename(entry)


def run_deck(folder, deck_name, execute, root=None):
    """Run execute() (which runs folder/deck_name with ngspice and raises when the run failed) unless
    this sign-off run has already run the same deck; return True when its output was copied."""
    root = store_root() if root is None else Path(root)
    if root is None:
        execute()
        return False
    folder = Path(folder)
    key = deck_key(folder, deck_name)
    with _held(root, key) as entry:
        if _restore(entry, folder, keep={deck_name}):
            return True
        before = _snapshot(folder)
        execute()
        made = sorted(name for name, stamp in _snapshot(folder).items() if before.get(name) != stamp and name != NOTE)
        _store(entry, folder, made)
        return False


def build(work, product, key, execute, root=None):
    """Run execute() (a build that leaves work/product and raises when it failed) unless this sign-off
    run has already built the same key; return True when the product was copied."""
    root = store_root() if root is None else Path(root)
    if root is None:
        execute()
        return False
    work = Path(work)
    with _held(root, key) as entry:
        kept = entry / product
        if (entry / "done.json").is_file() and kept.is_file():
            work.mkdir(parents=True, exist_ok=True)
            shutil.copy2(kept, work / product)
            record = json.loads((entry / "done.json").read_text())
            (work / NOTE).write_text(f"{product} copied from {entry}, built in {record['folder']}\n")
            return True
        execute()
        _store(entry, work, [product])
        return False

"""Run cache for ngspice decks."""
import hashlib
import os
import re
import shutil
import subprocess
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CACHE = os.path.join(ROOT, "build", "simcache")
PDK = os.path.realpath(os.environ.get("PDK_ROOT", "/opt/pdk"))
_version = None


def ngspice_version():
    global _version
    if _version is None:
        r = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        _version = r.stdout.strip()
    return _version


def joined(text):
    """Lines with their '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def expand(path, cwd, seen):
    """A file's lines with the project's includes inlined; the kit's files stay as paths,
    since they do not change between runs."""
    real = os.path.realpath(os.path.join(cwd, path))
    if real in seen:
        return []
    seen.add(real)
    out = []
    for line in joined(open(real).read()):
        mt = re.match(r"^\s*\.(include|inc|lib)\s+(\S+)(.*)$", line, re.I)
        if mt:
            target = os.path.realpath(os.path.join(os.path.dirname(real), mt.group(2).strip("'\"")))
            if target.startswith(PDK + os.sep):
                out.append(line)
            else:
                out += expand(target, os.path.dirname(real), seen)
        else:
            out.append(line)
    return out


def pruned(lines):
    """The lines with every subcircuit that no instance reaches left out: an unused
    subcircuit changes nothing in the solution, so a patch to another block keeps the key."""
    top, subs, name, body = [], {}, None, []
    for line in lines:
        s = line.strip()
        low = s.lower()
        if name is None and low.startswith(".subckt"):
            name, body = s.split()[1].lower(), [line]
        elif name is not None:
            body.append(line)
            if low.startswith(".ends"):
                subs[name] = body
                name = None
        else:
            top.append(line)

    def uses(block):
        for line in block:
            s = line.strip()
            if s[:1].lower() == "x":
                toks = [t for t in s.split() if "=" not in t]
                if len(toks) > 1:
                    yield toks[-1].lower()

    keep, todo = set(), list(uses(top))
    while todo:
        n = todo.pop()
        if n in subs and n not in keep:
            keep.add(n)
            todo += list(uses(subs[n]))
    out = list(top)
    for n in sorted(keep):
        out += subs[n]
    return out


def bare(lines):
    """The lines without comments and blank lines."""
    out = []
    for line in lines:
        line = re.sub(r"\s\$\s.*$", "", line).rstrip()
        if line.strip() and not line.lstrip().startswith("*"):
            out.append(line)
    return out


def key(deck, cwd):
    text = "\n".join(pruned(bare(expand(deck, cwd, set()))))
    return hashlib.sha256((ngspice_version() + "\n" + text).encode()).hexdigest()


def listing(workdir):
    return {n: (st.st_mtime_ns, st.st_size) for n in os.listdir(workdir)
            if os.path.isfile(p := os.path.join(workdir, n)) and (st := os.stat(p))}


def run(deck, log_path, cwd):
    """Run ngspice on deck in cwd, or take its outputs and log from an earlier run of the same
    circuit and commands. Returns (return code, whether it came from the cache)."""
    k = key(deck, cwd)
    entry = os.path.join(CACHE, k)
    if os.path.isfile(os.path.join(entry, "done")):
        for n in os.listdir(os.path.join(entry, "out")):
            shutil.copyfile(os.path.join(entry, "out", n), os.path.join(cwd, n))
        shutil.copyfile(os.path.join(entry, "run.log"), log_path)
        return 0, k
    before = listing(cwd)
    time.sleep(0.01)
    with open(log_path, "w") as out:
        r = subprocess.run(["ngspice", "-b", deck], stdout=out, stderr=subprocess.STDOUT, cwd=cwd)
    if r.returncode == 0:
        skip = {os.path.basename(deck), os.path.basename(log_path)}
        made = [n for n, s in listing(cwd).items() if n not in skip and before.get(n) != s]
        tmp = f"{entry}.tmp{os.getpid()}"
        shutil.rmtree(tmp, ignore_errors=True)
        os.makedirs(os.path.join(tmp, "out"))
        for n in made:
            shutil.copyfile(os.path.join(cwd, n), os.path.join(tmp, "out", n))
        shutil.copyfile(log_path, os.path.join(tmp, "run.log"))
        open(os.path.join(tmp, "done"), "w").close()
        try:
            os.rename(tmp, entry)
        except OSError:  # another run stored the same circuit first
            shutil.rmtree(tmp, ignore_errors=True)
    return r.returncode, None

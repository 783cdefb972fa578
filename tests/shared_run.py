"""Runs shared by the test workers"""

import fcntl
import json
import os
import subprocess


def once(tmp_path_factory, name, command):
    """The folder and the finished process of a run made once for every xdist worker, under a lock.

    command(folder) gives (arguments, working folder) and is called only by the first worker to take the lock.
    """
    base = tmp_path_factory.getbasetemp()
    folder = (base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base) / name
    with open(f"{folder}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = folder / "asked.json"
        if not record.is_file():
            folder.mkdir(exist_ok=True)
            arguments, cwd = command(folder)
            print(f"running {' '.join(str(argument) for argument in arguments[1:])}")
            result = subprocess.run([str(argument) for argument in arguments], cwd=cwd, capture_output=True, text=True)
            record.write_text(json.dumps({"returncode": result.returncode, "stdout": result.stdout,
                                          "stderr": result.stderr}))
    result = subprocess.CompletedProcess(name, **json.loads(record.read_text()))
    print(result.stdout)
    return folder, result

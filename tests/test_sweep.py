"""tools/sweep.py without a simulator."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_without_signoff_environment_it_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "sweep.py")],
                       capture_output=True, text=True, env=env, cwd=ROOT)
    assert p.returncode != 0 and "not set" in p.stderr and p.stdout == ""


import os
import shutil
from pathlib import Path

from furb import kit as kits

FILES = (kits.LAYER_FILE, kits.RULE_FILE, kits.STACK_FILE)


def copy_kit(root, name="ihp-sg13g2"):
    source = Path(os.environ["PDK_ROOT"]) / name
    for relative in FILES:
        target = Path(root) / name / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / relative, target)
    return Path(root) / name

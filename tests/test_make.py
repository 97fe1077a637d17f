"""Every make rule that simulates the drawn core draws it first on a fresh checkout (dry runs)."""

import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class FreshCheckout(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True, capture_output=True).stdout
        cls.folder = tempfile.mkdtemp()
        for name in files.decode().split("\0"):
            if name and os.path.isfile(os.path.join(ROOT, name)):
                os.makedirs(os.path.join(cls.folder, os.path.dirname(name)), exist_ok=True)
                shutil.copy2(os.path.join(ROOT, name), os.path.join(cls.folder, name))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def dry_run(self, target):
        result = subprocess.run(["make", "-n", target], cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        return result.stdout.splitlines()

    def test_no_build_folder(self):
        self.assertFalse(os.path.exists(os.path.join(self.folder, "build")))

    def test_layout_before_simulation(self):
        for target in ("typ", "corners", "crossed", "mismatch", "sndr", "check"):
            with self.subTest(target=target):
                lines = self.dry_run(target)
                drawn = [k for k, line in enumerate(lines) if line.startswith("magic ") and "layout/core.tcl" in line]
                simulated = [k for k, line in enumerate(lines) if "signoff sim" in line or "signoff) run" in line
                             or "signoff run" in line]
                self.assertTrue(drawn, f"make {target} does not draw the core")
                self.assertTrue(simulated, f"make {target} runs no simulation")
                self.assertLess(drawn[0], simulated[0])


if __name__ == "__main__":
    unittest.main()

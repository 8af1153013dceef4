import os, shutil, sys
for key in sorted(os.environ):
    if key.startswith("SIGNOFF"):
        print(key, os.environ[key], file=sys.stderr)
shutil.copy(os.environ["SIGNOFF_HEADER"], "/tmp/h_bias/header_" + os.environ["SIGNOFF_CORNER"] + ".spice")
sys.exit(1)

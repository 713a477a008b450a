import sys

from loopsizer.cli import main

sys.exit(main())

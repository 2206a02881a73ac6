import sys

from orctile.cli import main

sys.exit(main())

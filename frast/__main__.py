import sys

from frast.cli import main

sys.exit(main())

import sys

from epred.cli import main

sys.exit(main())

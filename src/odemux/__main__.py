import sys

from odemux.cli import main

sys.exit(main())

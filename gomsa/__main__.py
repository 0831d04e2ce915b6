import sys

from gomsa.cli import main

sys.exit(main())

import sys

from gomsa import arithmetic

arithmetic.pin(sys.argv[1:])

from gomsa.cli import main  # noqa: E402, after the pin, since it imports numpy

sys.exit(main())

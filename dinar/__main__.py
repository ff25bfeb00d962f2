from dinar.cli import main

raise SystemExit(main())

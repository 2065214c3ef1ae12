Not a sign-off.
